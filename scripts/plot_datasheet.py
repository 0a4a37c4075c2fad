#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = ("C0", "C1", "C2")
BAND_HZ = 999.5


def figure_from_log(path, name):
    if not path.is_file():
        sys.exit(f"plot_datasheet: error: no {path}")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if not found:
        sys.exit(f"plot_datasheet: error: no {name} in {path}")
    return float(found[-1])


def load(path):
    if not path.is_file():
        sys.exit(f"plot_datasheet: error: no {path}")
    header = path.open().readline().split()
    return {name: column for name, column in zip(header, np.loadtxt(path, skiprows=1, unpack=True))}


def main():
    parser = argparse.ArgumentParser(description="plots for doc/datasheet.rst")
    parser.add_argument("--runs", default="build/signoff/frontend/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--spectrum", help="spectrum_density.txt of make model_spectrum")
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

    # Plot the held-phase input noise density and its chopped equivalent
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, colour in zip(CORNERS, COLOURS):
        noise = load(runs / "noise" / corner / "noise_phase1.txt")
        axis.loglog(noise["frequency"], noise["inoise_spectrum"] * 1e9, colour, label=f"{corner}, phase 1 held")
        irn = figure_from_log(runs / "noise" / corner / "post.log", "irn_uvrms")
        axis.axhline(irn * 1e3 / np.sqrt(BAND_HZ), color=colour, ls="--", lw=0.8)
    axis.set_xlim(0.1, 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input noise, held phase (solid) and chopped estimate over 0.5 Hz to 1 kHz (dashed)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=80)
    print(f"plot_datasheet: wrote {out / 'noise_density.png'}")

    # Plot start-up from a supply ramp with EN high, every corner
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner, colour in zip(CORNERS, COLOURS):
        ramp = load(runs / "startup" / corner / "startup_ramp.dat")
        axes[0].plot(ramp["time"] * 1e3, ramp["diff"] * 1e3, colour, label=corner)
        axes[1].plot(ramp["time"] * 1e3, ramp["cm"], colour, label=corner)
    axes[0].set_ylabel("OUT_P - OUT_N (mV)")
    axes[0].set_ylim(-200, 200)
    axes[1].set_ylabel("output common mode (V)")
    axes[1].set_xlabel("time (ms)")
    axes[1].set_xlim(0, 1.5)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.suptitle("Start-up, supply ramp with EN high from time zero (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=80)
    print(f"plot_datasheet: wrote {out / 'startup.png'}")

    # Plot the model's long output spectrum, when its record has been made
    if args.spectrum:
        spectrum = load(Path(args.spectrum))
        figure, axis = plt.subplots(figsize=(7, 4))
        axis.loglog(spectrum["frequency_hz"][1:], spectrum["output_v_per_rthz"][1:] * 1e6, lw=0.5)
        axis.set_xlim(1, 80e3)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("output (uV/rtHz)")
        axis.grid(True, which="both", lw=0.3)
        axis.set_title("Output spectrum of the model at tt, 1 mVpp at 500 Hz with noise (make model_spectrum)",
                       fontsize=10)
        figure.tight_layout()
        figure.savefig(out / "model_spectrum.png", dpi=80)
        print(f"plot_datasheet: wrote {out / 'model_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
