#!/usr/bin/env python3
# Supply rejection from a chopped run

import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from chop_measure import MeasureError, phasor, read_table, report, resample  # noqa: E402

MAINS_HZ = 50.0
SIGNAL_HZ = 500.0
COLUMNS = ("time", "vin", "vsup", "vout", "vout_cm")
SOURCE_FLOOR_V = 1e-6


def drop_repeated_times(table):
    """Drop rows whose time repeats the row before, as wrdata's rounding can make them."""
    keep = np.concatenate(([True], np.diff(table["time"]) != 0))
    if not keep.all():
        print(f"psrr_measure: dropped {np.count_nonzero(~keep)} rows with a repeated time", file=sys.stderr)
    return {name: values[keep] for name, values in table.items()}


def measure(table, start, step):
    table = drop_repeated_times(table)
    grid, wave = resample(table, start, start + 1 / MAINS_HZ, step)

    # Gain of the 500 Hz tone
    signal_in = abs(phasor(grid, wave["vin"], SIGNAL_HZ))
    if signal_in < SOURCE_FLOOR_V:
        raise MeasureError("the input has no 500 Hz component")
    gain = abs(phasor(grid, wave["vout"], SIGNAL_HZ)) / signal_in
    if gain <= 0:
        raise MeasureError("the output has no 500 Hz component")

    # 50 Hz from the supply to the outputs
    supply = abs(phasor(grid, wave["vsup"], MAINS_HZ))
    if supply < SOURCE_FLOOR_V:
        raise MeasureError("the supply has no 50 Hz component")
    differential = abs(phasor(grid, wave["vout"], MAINS_HZ))
    common = abs(phasor(grid, wave["vout_cm"], MAINS_HZ))
    if differential <= 0 or common <= 0:
        raise MeasureError("no 50 Hz at the output at all, which no circuit gives")

    gain_db = 20 * math.log10(gain)
    supply_gain_db = 20 * math.log10(differential / supply)
    return {
        "gain_db": gain_db,
        "supply_gain_db": supply_gain_db,
        "psrr_db": gain_db - supply_gain_db,
        "out_cm_supply_gain_db": 20 * math.log10(common / supply),
    }


def main():
    parser = argparse.ArgumentParser(description="PSRR at 50 Hz from a chopped run")
    parser.add_argument("table")
    parser.add_argument("--start", type=float, required=True, help="window start in s; one 50 Hz period is used")
    parser.add_argument("--step", type=float, default=20e-9)
    args = parser.parse_args()

    def compute():
        print(f"psrr_measure: reading {args.table}", file=sys.stderr)
        return measure(read_table(args.table, COLUMNS), args.start, args.step)

    return report("psrr_measure", compute)


if __name__ == "__main__":
    sys.exit(main())
