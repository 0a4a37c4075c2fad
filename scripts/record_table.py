#!/usr/bin/env python3
"""Record the result table of a signoff sim run"""

import argparse
import datetime
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    table = arguments.run_folder / "spec" / "table.md"
    if not table.is_file() or not table.read_text().strip():
        print(f"record_table: error: no result table at {table}", file=sys.stderr)
        return 1
    rows = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 3:
        print(f"record_table: error: {table} holds no rows", file=sys.stderr)
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = [row for row in rows[2:] if "met" not in row.split("|")[-2] or "not met" in row]
    text = [f"Written by scripts/record_table.py ({stamp}) from `{arguments.command}`.",
            f"{len(rows) - 2} rows, {len(failed)} not met.", ""] + rows
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(text) + "\n")
    print(f"record_table: {len(rows) - 2} rows, {len(failed)} not met, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
