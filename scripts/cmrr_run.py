#!/usr/bin/env python3
# Common-mode rejection record at every corner

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("cmrr_db", "gain_db", "cm_gain_db")


def read_figures(post_log):
    text = post_log.read_text() if post_log.is_file() else ""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        values[name] = float(found[-1]) if found else None
    return values


def read_record(path):
    """Comment lines and rows of an earlier record, or nothing if there is none."""
    if not path.is_file():
        return [], []
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line and not line.startswith("#")))
    if not rows or rows[0][:3] != ["corner", "run", "status"]:
        raise ValueError(f"{path} is not a cmrr record")
    return comments, rows[1:]


def main():
    parser = argparse.ArgumentParser(description="run the cmrr_sim bench and record every sample")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--record", required=True)
    parser.add_argument("--out", default="build/records/cmrr", help="signoff sim --out folder, one a corner below it")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    # Keep the rows of the corners not run this time
    record = Path(args.record)
    try:
        old_comments, old_rows = read_record(record)
    except ValueError as error:
        print(f"cmrr_run: error: {error}", file=sys.stderr)
        return 1
    kept = [row for row in old_rows if row and row[0] not in args.corners]

    rows = []
    for corner in args.corners:
        out = Path(args.out) / corner
        command = ["signoff", "sim", args.config, "cmrr_sim", "--corner", corner, "--samples", str(args.samples),
                   "-j", str(args.jobs), "--out", str(out)]
        print(f"cmrr_run: {' '.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else result.stderr.strip(), flush=True)

        # Collect each run of this corner
        folder = out / "spec" / "cmrr_sim"
        runs = sorted(path for path in folder.glob(f"{corner}*") if path.is_dir())
        if not runs:
            print(f"cmrr_run: no runs found for {corner}", file=sys.stderr)
            return 1
        for run in runs:
            values = read_figures(run / "post.log")
            status = "ok" if all(value is not None for value in values.values()) else "failed"
            rows.append([corner, str(run), status] + ["" if values[name] is None else f"{values[name]:.4g}"
                                                      for name in FIGURES])

    # Write the record, failures included
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(record, "w") as handle:
        handle.write(f"# written by scripts/cmrr_run.py ({stamp}): make cmrr at {' '.join(args.corners)}, "
                     f"{args.samples} mismatch samples a corner, runs under {args.out}\n")
        if kept:
            corners = sorted({row[0] for row in kept})
            handle.write(f"# rows at {' '.join(corners)} kept from the earlier record:\n")
            handle.writelines(f"{line}\n" for line in old_comments)
        handle.write("corner,run,status," + ",".join(FIGURES) + "\n")
        for row in kept + rows:
            handle.write(",".join(row) + "\n")
    print(f"cmrr_run: wrote {len(rows)} runs to {args.record}, kept {len(kept)} earlier rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
