#!/usr/bin/env python3
# Start-up bench measurement

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from chop_measure import MeasureError, cpu_seconds, report  # noqa: E402

CHOP_PERIOD = 50e-6
TOLERANCE = 10e-3
FINAL_PERIODS = 4
STEADY_PERIODS = 20


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    missing = [name for name in ("time", "diff", "cm") if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if data.shape[1] != len(header) or data.shape[0] < 100:
        raise MeasureError(f"{path} holds {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return {name: data[:, header.index(name)] for name in ("time", "diff", "cm")}


def period_blocks(time, values, start, step=10e-9):
    count = int((time[-1] - start) / CHOP_PERIOD)
    if count < STEADY_PERIODS + 2:
        raise MeasureError(f"only {count} chopping periods after t = {start:g} s")
    grid = start + step * np.arange(int(round(count * CHOP_PERIOD / step)))
    return np.interp(grid, time, values).reshape(count, -1)


def settle_time(time, diff, cm, start):
    diff_blocks = period_blocks(time, diff, start)
    cm_blocks = period_blocks(time, cm, start)
    diff_average = diff_blocks.mean(axis=1)
    diff_final = diff_average[-FINAL_PERIODS:].mean()
    cm_final = cm_blocks[-FINAL_PERIODS:].mean()
    # refuse a run still drifting at its end, where the final values mean nothing
    cm_average = cm_blocks.mean(axis=1)
    for label, series in (("differential", diff_average), ("common mode", cm_average)):
        tail = series[-STEADY_PERIODS:]
        if tail.max() - tail.min() > TOLERANCE / 2:
            raise MeasureError(f"{label} output not settled by the end of the run (start {start:g} s)")

    bad = (np.abs(diff_average - diff_final) > TOLERANCE) | \
          (np.abs(cm_blocks - cm_final).max(axis=1) > TOLERANCE)
    last_bad = np.nonzero(bad)[0]
    if len(last_bad) and last_bad[-1] >= len(bad) - FINAL_PERIODS:
        raise MeasureError(f"not settled by the end of the run (start {start:g} s)")
    settled = 0 if not len(last_bad) else last_bad[-1] + 1
    return settled * CHOP_PERIOD, diff_blocks


def ripple(diff_blocks):
    average = diff_blocks[-FINAL_PERIODS:].mean(axis=0)
    return float(average.max() - average.min())


def main():
    parser = argparse.ArgumentParser(description="settling time of the start-up scenarios")
    parser.add_argument("folder", help="folder holding startup_NAME.dat for each scenario")
    parser.add_argument("--scenario", action="append", required=True,
                        help="NAME=START_S: the table startup_NAME.dat and the scenario's time zero")
    parser.add_argument("--extra", action="append", default=[],
                        help="NAME=START_S of a scenario reported on its own, outside settle_ms")
    parser.add_argument("--log", help="ngspice log, which must hold the cpu_s line")
    args = parser.parse_args()

    def compute():
        scenarios = {}
        for item in args.scenario + args.extra:
            name, _, start = item.partition("=")
            if not name or not start:
                raise MeasureError(f"bad scenario '{item}', want NAME=START_S")
            scenarios[name] = float(start)
        figures = {}
        for name, start in scenarios.items():
            path = f"{args.folder}/startup_{name}.dat"
            print(f"startup_measure: reading {path}", file=sys.stderr)
            table = read_table(path)
            settle, blocks = settle_time(table["time"], table["diff"], table["cm"], start)
            figures[f"settle_{name}_ms"] = settle * 1e3
            figures[f"ripple_{name}_mvpp"] = ripple(blocks) * 1e3
        counted = [item.partition("=")[0] for item in args.scenario]
        figures["settle_ms"] = max(figures[f"settle_{name}_ms"] for name in counted)
        if args.log:
            cpu_seconds(args.log)
        return figures

    return report("startup_measure", compute)


if __name__ == "__main__":
    sys.exit(main())
