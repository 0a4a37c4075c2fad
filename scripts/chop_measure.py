#!/usr/bin/env python3
# Chop bench measurement

import argparse
import math
import os
import re
import sys

import numpy as np

SIGNAL_HZ = 500.0
CHOP_HZ = 20000.0
SIGNAL_HARMONICS = 9
DRIFT_ORDER = 1
COLUMNS = ("time", "vin", "vout", "vout_cm", "ivdd", "vsup", "vs_diff", "vs_cm", "vcm_ref")


class MeasureError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    data = np.array(rows)
    if data.shape[0] < 1000:
        raise MeasureError(f"{path} holds only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return {name: data[:, header.index(name)] for name in columns}


def resample(table, start, stop, step):
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if time[0] > start or time[-1] < stop - step:
        raise MeasureError(f"the run covers {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {stop:.6g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return grid, {name: np.interp(grid, time, values) for name, values in table.items() if name != "time"}


def phasor(grid, values, frequency):
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def drift_fit(grid, values, drift_order):
    """Least-squares fit of a polynomial drift and the 500 Hz harmonics.

    Returns the polynomial coefficients (time centred, in s), the fundamental's phasor and the
    fitted waveform."""
    centred = grid - np.mean(grid)
    columns = [centred**order for order in range(drift_order + 1)]
    for harmonic in range(1, SIGNAL_HARMONICS + 1):
        angle = 2 * math.pi * harmonic * SIGNAL_HZ * grid
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    scale = np.max(np.abs(matrix), axis=0)
    coefficients, *_ = np.linalg.lstsq(matrix / scale, values, rcond=None)
    coefficients = coefficients / scale
    fundamental = complex(coefficients[drift_order + 1], -coefficients[drift_order + 2])
    return coefficients[: drift_order + 1], fundamental, matrix @ coefficients


def chop_average(table, start, stop, step):
    """Mean over one chopping period that starts at each time point from start to stop.

    The box has zeros at 20 kHz and every harmonic of it, so the ripple leaves no trace, and every
    baseband component is weighted alike on each column, so their ratios keep. The returned times
    are the boxes' centres. A fit with a drift term needs this, because the ripple is not orthogonal
    to a ramp and would otherwise leak into the fitted 500 Hz phasor."""
    window = int(round(1.0 / CHOP_HZ / step))
    count = int(round((stop - start) / step))
    grid, wave = resample(table, start, start + (count + window) * step, step)
    averaged = {}
    for name, values in wave.items():
        running = np.concatenate(([0.0], np.cumsum(values)))
        averaged[name] = (running[window:window + count] - running[:count]) / window
    return grid[:count] + (window - 1) * step / 2.0, averaged


def ramp_fit(grid, values):
    """Slope of a least-squares fit of constant, ramp and the 500 Hz harmonics."""
    return float(drift_fit(grid, values, 1)[0][1])


def chop_ripple(grid, residual, step):
    per_period = int(round(1.0 / CHOP_HZ / step))
    periods = len(residual) // per_period
    if periods < 4:
        raise MeasureError("fewer than four chopping periods in the window")
    average = residual[: periods * per_period].reshape(periods, per_period).mean(axis=0)
    return float(average.max() - average.min())


def measure(table, start, periods, step):
    stop = start + periods / SIGNAL_HZ
    grid, wave = resample(table, start, stop, step)

    # Gain against the source behind the electrodes. With an electrode offset the output DC still
    # settles in the window (the electrodes' 47 nF through the chopped input's load, 2.3 ms), and a
    # plain 500 Hz phasor of one period would read that ramp as signal, so the drift is fitted out,
    # after each chopping period's mean has taken out the ripple.
    centres, averaged = chop_average(table, start, stop, step)
    _, vin_phasor, _ = drift_fit(centres, averaged["vin"], DRIFT_ORDER)
    drift, vout_phasor, _ = drift_fit(centres, averaged["vout"], DRIFT_ORDER)
    vin = abs(vin_phasor)
    vout = abs(vout_phasor)
    if vin <= 0:
        raise MeasureError("the input has no 500 Hz component")
    gain = vout / vin
    if gain <= 0:
        raise MeasureError("the output has no 500 Hz component")

    # Offset and ripple. Folding the residual by chopping period cancels every 500 Hz harmonic over
    # the window, so only the drift is taken off.
    out_dc = float(np.mean(wave["vout"]))
    residual = wave["vout"] - np.polyval(drift[::-1], grid - np.mean(centres))

    # drift of the summing nodes from a fit of constant, ramp and signal harmonics
    s_drift = ramp_fit(centres, averaged["vs_diff"])

    return {
        "gain_db": 20 * math.log10(gain),
        "offset_uv": abs(out_dc) / gain * 1e6,
        "out_dc_mv": out_dc * 1e3,
        "ripple_mvpp": chop_ripple(grid, residual, step) * 1e3,
        "power_uw": float(np.mean(-wave["ivdd"] * wave["vsup"])) * 1e6,
        "out_cm_mv": float(np.mean(wave["vout_cm"])) * 1e3,
        "s_cm_mv": float(np.mean(wave["vs_cm"])) * 1e3,
        "s_cm_minus_vcm_ref_mv": float(np.mean(wave["vs_cm"] - wave["vcm_ref"])) * 1e3,
        "s_drift_uv_per_ms": s_drift * 1e3,
    }


def cpu_seconds(log_path):
    if not os.path.isfile(log_path):
        raise MeasureError(f"no log {log_path}")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{log_path} has no 'cpu_s' line from benches/cpu_seconds.sh")
    return float(found[-1])


def report(tool, compute):
    """Print the figures that compute returns, or the error, and give the exit code."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="gain, offset, ripple and power from a chop run")
    parser.add_argument("table", help="wrdata table with a header line")
    parser.add_argument("--start", type=float, required=True, help="window start in s, after SETTLE is released")
    parser.add_argument("--periods", type=int, default=1, help="whole 500 Hz periods in the window")
    parser.add_argument("--step", type=float, default=10e-9, help="resampling step in s")
    parser.add_argument("--log", help="ngspice log, which must hold the cpu_s line")
    args = parser.parse_args()

    def compute():
        print(f"chop_measure: reading {args.table}", file=sys.stderr)
        figures = measure(read_table(args.table), args.start, args.periods, args.step)
        if args.log:
            cpu_seconds(args.log)
        return figures

    return report("chop_measure", compute)


if __name__ == "__main__":
    sys.exit(main())
