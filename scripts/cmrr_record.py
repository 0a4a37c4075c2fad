#!/usr/bin/env python3
# Worst common-mode rejection from the make cmrr record

import argparse
import csv
import sys


def main():
    parser = argparse.ArgumentParser(description="worst CMRR of a make cmrr record")
    parser.add_argument("record")
    parser.add_argument("--require", nargs="+", default=["tt", "slow_cold", "fast_hot"],
                        help="corners the record must hold")
    args = parser.parse_args()
    path = args.record
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        print(f"cmrr_record: error: {error}", file=sys.stderr)
        return 1
    rows = list(csv.DictReader(lines))
    if not rows:
        print(f"cmrr_record: error: {path} holds no runs", file=sys.stderr)
        return 1

    # Refuse a record with a failed run or a missing corner
    failed = [row["run"] for row in rows if row.get("status") != "ok"]
    if failed:
        print(f"cmrr_record: error: runs without a figure: {', '.join(failed)}", file=sys.stderr)
        return 1
    missing = [corner for corner in args.require if corner not in {row["corner"] for row in rows}]
    if missing:
        print(f"cmrr_record: error: no run at {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        worst = min(rows, key=lambda row: float(row["cmrr_db"]))
    except (KeyError, ValueError) as error:
        print(f"cmrr_record: error: unreadable cmrr_db: {error}", file=sys.stderr)
        return 1
    corners = sorted({row["corner"] for row in rows})
    print(f"cmrr_record: {len(rows)} recorded runs at {', '.join(corners)}, worst {worst['run']}", file=sys.stderr)
    print(f"cmrr_db = {float(worst['cmrr_db']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
