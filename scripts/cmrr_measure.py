#!/usr/bin/env python3
# Common-mode rejection from a chopped run

import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from chop_measure import MeasureError, phasor, read_table, report, resample  # noqa: E402

MAINS_HZ = 50.0
SIGNAL_HZ = 500.0
COLUMNS = ("time", "vin", "vin_cm", "vout")


def measure(table, start, step):
    grid, wave = resample(table, start, start + 1 / MAINS_HZ, step)
    differential_gain = abs(phasor(grid, wave["vout"], SIGNAL_HZ)) / abs(phasor(grid, wave["vin"], SIGNAL_HZ))
    common_in = abs(phasor(grid, wave["vin_cm"], MAINS_HZ))
    common_out = abs(phasor(grid, wave["vout"], MAINS_HZ))
    if common_in <= 0 or differential_gain <= 0:
        raise MeasureError("no 50 Hz common-mode input or no 500 Hz gain")
    if common_out <= 0:
        raise MeasureError("no 50 Hz output at all, which no circuit gives")
    return {
        "gain_db": 20 * math.log10(differential_gain),
        "cm_gain_db": 20 * math.log10(common_out / common_in),
        "cmrr_db": 20 * math.log10(differential_gain * common_in / common_out),
    }


def main():
    parser = argparse.ArgumentParser(description="CMRR at 50 Hz from a chopped run")
    parser.add_argument("table")
    parser.add_argument("--start", type=float, required=True, help="window start in s; one 50 Hz period is used")
    parser.add_argument("--step", type=float, default=20e-9)
    args = parser.parse_args()

    def compute():
        print(f"cmrr_measure: reading {args.table}", file=sys.stderr)
        return measure(read_table(args.table, COLUMNS), args.start, args.step)

    return report("cmrr_measure", compute)


if __name__ == "__main__":
    sys.exit(main())
