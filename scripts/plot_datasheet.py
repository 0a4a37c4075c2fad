#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    if not path.is_file():
        sys.exit(f"plot_datasheet: error: no {path}")
    header = path.open().readline().split()
    return {name: column for name, column in zip(header, np.loadtxt(path, skiprows=1, unpack=True))}


def main():
    parser = argparse.ArgumentParser(description="plots for doc/datasheet.rst")
    parser.add_argument("--runs", default="build/signoff/frontend/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Plot the chopped output against the scaled input
    chop = load(runs / "chop" / "tt" / "chop.dat")
    time = chop["time"] * 1e3
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5))
    axes[0].plot(time, chop["vout"] * 1e3, label="OUT_P - OUT_N")
    axes[0].plot(time, chop["vin"] * 1e5, "--", label="100 x source")
    axes[0].set_xlabel("time (ms)")
    axes[0].set_ylabel("mV")
    axes[0].axvline(1.61, color="grey", lw=0.8)
    axes[0].text(1.65, -45, "SETTLE released", fontsize=8)
    axes[0].legend(loc="upper right", fontsize=8)
    window = (chop["time"] > 2.5e-3) & (chop["time"] < 2.6e-3)
    axes[1].plot(chop["time"][window] * 1e6, (chop["vout"][window] - 100 * chop["vin"][window]) * 1e3)
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("OUT - 100 x source (mV)")
    figure.suptitle("Chopped transient, tt, DT = 3, 1 mVpp at 500 Hz (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "chop_tt.png", dpi=80)
    print(f"plot_datasheet: wrote {out / 'chop_tt.png'}")

    # Plot the held-phase closed-loop response at each corner
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in ("tt", "slow_cold", "fast_hot"):
        response = load(runs / "ac" / corner / "ac_gain.dat")
        axis.semilogx(response["frequency"], response["gain_a_db"], label=corner)
    axis.set_xlim(1, 1e6)
    axis.set_ylim(0, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Closed-loop gain through the electrodes, choppers held in phase 1 (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "gain_held.png", dpi=80)
    print(f"plot_datasheet: wrote {out / 'gain_held.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
