#!/usr/bin/env python3
# Common-mode rejection record at every corner

import argparse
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


def main():
    parser = argparse.ArgumentParser(description="run the cmrr_sim bench and record every sample")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--record", required=True)
    args = parser.parse_args()

    rows = []
    for corner in args.corners:
        command = ["signoff", "sim", args.config, "cmrr_sim", "--corner", corner, "--samples", str(args.samples)]
        print(f"cmrr_run: {' '.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else result.stderr.strip(), flush=True)

        # Collect each run of this corner
        folder = Path("build/signoff") / (Path(args.config).stem + ".sim.cmrr_sim") / "spec" / "cmrr_sim"
        runs = sorted(path for path in folder.glob(f"{corner}*") if path.is_dir())
        if not runs:
            print(f"cmrr_run: no runs found for {corner}", file=sys.stderr)
            return 1
        for run in runs:
            values = read_figures(run / "post.log")
            status = "ok" if all(value is not None for value in values.values()) else "failed"
            rows.append([corner, run.name, status] + ["" if values[name] is None else f"{values[name]:.4g}"
                                                      for name in FIGURES])

    # Write the record, failures included
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(args.record, "w") as handle:
        handle.write(f"# written by scripts/cmrr_run.py ({stamp}): make cmrr, {args.samples} mismatch samples a corner\n")
        handle.write("corner,run,status," + ",".join(FIGURES) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print(f"cmrr_run: wrote {len(rows)} runs to {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
