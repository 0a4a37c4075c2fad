#!/usr/bin/env python3
"""Residual offset sensitivity to each device's threshold"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Pelgrom coefficient of the kit's threshold mismatch (sw_mm_vth0), V um
PELGROM_V_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}

# subcircuit, instance, threshold shift in mV, like devices in the block with the same role
DEVICES = [
    ("first_stage", "xpairp1", 1, 8),
    ("first_stage", "xsinkp1a", 1, 10),
    ("first_stage", "xsinkp1b", 1, 10),
    ("first_stage", "xncasp", 1, 2),
    ("first_stage", "xpcasp", 1, 2),
    ("first_stage", "xloada1", 1, 4),
    ("first_stage", "xchl1", 10, 4),
    ("chopper_out", "xcho1", 10, 4),
    ("chopper_in", "xn1p", 10, 4),
    ("chopper_in", "xp1p", 10, 4),
    ("chopper_fb", "xn1p", 10, 4),
    ("chopper_fb", "xp1p", 10, 4),
    ("pseudo_res", "xrp1", 10, 4),
    ("second_stage", "xoutp", 1, 2),
    ("second_stage", "xcmfba1", 1, 4),
]


def shift_gate(cells, subckt, instance, millivolts):
    """Put a source in series with one gate, which moves its threshold by the same amount."""
    lines = cells.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif inside and words[0] == instance:
            gate = words[2]
            words[2] = f"{gate}_shifted"
            lines[index] = " ".join(words)
            lines.insert(index + 1, f"vshift_{instance} {gate}_shifted {gate} dc {millivolts}m")
            return "\n".join(lines) + "\n", words
    raise SystemExit(f"offset_sensitivity: no instance {instance} in subcircuit {subckt}")


def device_sigma(words):
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", " ".join(words)))
    return PELGROM_V_UM[model] / math.sqrt(float(sizes["w"]) * float(sizes["l"]))


def run_case(template, folder, cells, root, spice_init):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(template / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(cells)
    with open(folder / "run.log", "w") as log:
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    measure = subprocess.run(
        [sys.executable, str(root / "scripts/chop_measure.py"), str(folder / "chop.dat"),
         "--start", "2.0e-3", "--periods", "1", "--log", str(folder / "run.log")],
        capture_output=True, text=True)
    if measure.returncode != 0:
        raise RuntimeError(f"chop_measure failed in {folder}: {measure.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", measure.stdout, re.M))
    return float(figures["out_dc_mv"]), float(figures["gain_db"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("template", type=Path, help="a nominal run folder of the chop bench (run.sp, cells.spice)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--spice-init", type=Path,
                        help="folder of the .spiceinit that signoff wrote (default: spice/ of the template's run)")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    root = Path(__file__).resolve().parent.parent

    spice_init = arguments.spice_init or arguments.template.parents[2] / "spice"
    if not (spice_init / ".spiceinit").is_file():
        raise SystemExit(f"offset_sensitivity: no .spiceinit in {spice_init}")
    base_cells = (arguments.template / "cells.spice").read_text()
    if "MC_MM_SWITCH=0" not in (arguments.template / "run.sp").read_text():
        raise SystemExit("offset_sensitivity: the template must be a nominal run, without mismatch")

    # Build every case
    cases = {"nominal": (base_cells, None, 0, 0)}
    for subckt, instance, millivolts, count in DEVICES:
        cells, words = shift_gate(base_cells, subckt, instance, millivolts)
        cases[f"{subckt}.{instance}"] = (cells, words, millivolts, count)

    # Run them, one ngspice thread each
    print(f"offset_sensitivity: {len(cases)} runs on {arguments.jobs} cores", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(run_case, arguments.template, arguments.out / name, cells, root, spice_init.resolve()): name
                   for name, (cells, *_rest) in cases.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name] = future.result()
            print(f"offset_sensitivity: {name} done", flush=True)

    # Refer each change to the input and scale by the device's own sigma
    nominal_dc_mv, nominal_gain_db = results["nominal"]
    gain = 10 ** (nominal_gain_db / 20)
    print(f"nominal out_dc_mv = {nominal_dc_mv:.5f}, gain_db = {nominal_gain_db:.3f}")
    print(f"{'device':28s} {'uV/mV':>10s} {'sigma_mV':>9s} {'count':>5s} {'block_sigma_uV':>14s}")
    total = 0.0
    for name, (cells, words, millivolts, count) in cases.items():
        if words is None:
            continue
        dc_mv, _gain = results[name]
        sensitivity = (dc_mv - nominal_dc_mv) / gain * 1e3 / millivolts
        sigma_mv = device_sigma(words) * 1e3
        block_sigma = abs(sensitivity) * sigma_mv * math.sqrt(count)
        total += block_sigma ** 2
        print(f"{name:28s} {sensitivity:10.3f} {sigma_mv:9.3f} {count:5d} {block_sigma:14.2f}")
    print(f"root sum of squares = {math.sqrt(total):.2f} uV")


if __name__ == "__main__":
    main()
