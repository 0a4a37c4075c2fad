#!/usr/bin/env python3
# Model bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chop_measure import DRIFT_ORDER, MeasureError, chop_average, chop_ripple, drift_fit, phasor, read_table, resample  # noqa: E402
from op_check import CheckError, check as check_operating_points  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_tb.sv", "model/frontend_model.sv", "rtl/phase_gen.sv"]
SIGNAL_HZ = 500.0
NOISE_BAND_HZ = (0.5, 1000.0)
VERILATOR_FLAGS = ["--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", "model_tb"]


class BenchError(Exception):
    pass


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


# Decks

def miller_lines(netlist_text):
    """Miller capacitors of one side: the second stage's devices between OUT_P and MP."""
    body = re.search(r"^\.subckt\s+second_stage\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist has no second_stage")
    lines = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and "cap_mim" in fields[3].lower():
            if {fields[1].upper(), fields[2].upper()} == {"OUT_P", "MP"}:
                nodes = ["top" if field.upper() == "OUT_P" else "bottom" for field in fields[1:3]]
                lines.append(" ".join([fields[0]] + nodes + fields[3:]))
    if not lines:
        raise BenchError("no Miller capacitor between OUT_P and MP in second_stage")
    return lines


def expand(lines):
    """Lines with $ROOT set and the project's own includes inlined, as signoff does for its decks."""
    text = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and Path(match.group(1)).is_absolute() and Path(match.group(1)).is_relative_to(ROOT):
            text += [f"* {line}"] + expand(Path(match.group(1)).read_text().splitlines())
        else:
            text.append(line)
    return text


def write_deck(source, folder, header, netlist, extra_files=None):
    """Deck of the project with the corner's header and netlist ahead of its body."""
    lines = (ROOT / source).read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    text = [lines[0], f".include {header}", f".include {netlist}"] + expand(lines[1:])
    deck = folder / "run.sp"
    deck.write_text("\n".join(text) + "\n")
    for name, content in (extra_files or {}).items():
        (folder / name).write_text(content)
    return deck


def start_ngspice(deck):
    log(f"ngspice {deck}")
    with open(deck.parent / "run.log", "w") as handle:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)


def finish_ngspice(process, deck):
    code = process.wait()
    text = (deck.parent / "run.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice ended with code {code} on {deck}")
    for pattern in (r"^Error", r"fatal", r"simulation\(s\) aborted", r"Timestep too small", r"singular matrix",
                    r"Cannot open", r"failed to load", r"could not find"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{deck.parent / 'run.log'} reports '{pattern.strip('^')}'")
    return text


def finish_held(process, deck):
    """As finish_ngspice, for a held-phase deck, whose operating points must all come from DC."""
    text = finish_ngspice(process, deck)
    try:
        check_operating_points(str(deck.parent / "run.log"))
    except CheckError as error:
        raise BenchError(str(error))
    return text


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} in the log")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


# Parameters

def ota_parameters(held_ac):
    """DC gain, unity-gain frequency and second pole from the held OTA response."""
    with open(held_ac) as handle:
        names = handle.readline().split()
    data = np.loadtxt(held_ac, skiprows=1, ndmin=2)
    if data.shape[0] < 20 or data.shape[1] != len(names):
        raise BenchError(f"{held_ac} holds too few points or a header that does not match its columns")
    try:
        column = {name: data[:, names.index(name)] for name in
                  ("frequency", "ota_re", "ota_im", "balance_re", "balance_im", "feedback_re", "feedback_im")}
    except ValueError as error:
        raise BenchError(f"{held_ac}: {error}")
    frequency = column["frequency"]
    ota = column["ota_re"] + 1j * column["ota_im"]
    balance = column["balance_re"] + 1j * column["balance_im"]
    feedback = column["feedback_re"] + 1j * column["feedback_im"]
    magnitude = np.abs(ota)
    a0 = float(magnitude[0])

    # Integrator region: the gain-frequency product where the gain is 10 to 100
    band = (magnitude > 10) & (magnitude < 100)
    if not np.any(band):
        raise BenchError("the OTA gain never lies between 10 and 100")
    unity_hz = float(np.median(magnitude[band] * frequency[band]))

    # Second pole from the phase lag beyond 90 degrees at a tenth of the unity-gain frequency
    probe_hz = unity_hz / 10
    lag = -np.unwrap(np.angle(-ota)) * 180 / math.pi
    extra = float(np.interp(probe_hz, frequency, lag)) - 90.0
    if not 0 < extra < 89:
        raise BenchError(f"the OTA phase lag beyond 90 deg at {probe_hz:.3g} Hz is {extra:.3g} deg")
    second_pole_hz = probe_hz / math.tan(math.radians(extra))

    # Balance of charge at S at 1 kHz
    at_1k = int(np.argmin(np.abs(frequency - 1e3)))
    return {"a0": a0, "unity_hz": unity_hz, "f2": second_pole_hz,
            "balance": float(balance[at_1k].real), "feedback": float(feedback[at_1k].real)}


def model_parameters(blocks_log, held_log, held_ac, irn_uvrms):
    cin = echoed(blocks_log, "cin_f")
    cfb = echoed(blocks_log, "cfb_f")
    miller = echoed(blocks_log, "miller_f")
    ota = ota_parameters(held_ac)

    # Everything else at S, from the charge balance: cin (va - vs) + cfb (vy - vs) = cp vs
    cp = cin * ota["balance"] + cfb * ota["feedback"]
    if not 0 < cp < cin:
        raise BenchError(f"summing-node capacitance {cp:.4g} F is not plausible")

    # Pair offset chopped, the rest unchopped, with unity gain through the hold
    out_a = echoed(held_log, "out_offset_a_v")
    out_b = echoed(held_log, "out_offset_b_v")
    return {
        "cin": cin,
        "cfb": cfb,
        "cp": cp,
        "rp": echoed(blocks_log, "rp_ohm"),
        "rsettle": echoed(blocks_log, "rsettle_ohm"),
        "rpreset": echoed(blocks_log, "rpreset_ohm"),
        "cm": miller,
        "gm1": 2 * math.pi * ota["unity_hz"] * miller,
        "a0": ota["a0"],
        "f2": ota["f2"],
        "vos_pair": (out_b - out_a) / 2,
        "vos_res": -(out_a + out_b) / 2,
        "noise_density": irn_uvrms * 1e-6 / math.sqrt(NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]),
    }


# Model runs

def build_model(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", *VERILATOR_FLAGS, "-Mdir", str(folder / "obj")] + [str(ROOT / name) for name in MODEL_SOURCES]
    log("building the model with Verilator")
    with open(folder / "build.log", "w") as handle:
        code = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    binary = folder / "obj" / "Vmodel_tb"
    if code != 0 or not binary.is_file():
        raise BenchError(f"Verilator failed, see {folder / 'build.log'}")
    return binary


def run_model(binary, params, out, **arguments):
    command = [str(binary), f"+model_params={params}", f"+out={out}"]
    command += [f"+{name}={value}" for name, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "model_tb: done" not in result.stdout:
        raise BenchError(f"model run {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return read_table(out, ("time", "vin", "vout"))


def chopped_figures(table, start):
    """Gain, signed input-referred offset and ripple over one 500 Hz period from start, read as the
    chop bench reads the transistors' run."""
    stop = start + 1 / SIGNAL_HZ
    grid, wave = resample(table, start, stop, 20e-9)
    centres, averaged = chop_average(table, start, stop, 20e-9)
    _, vin_phasor, _ = drift_fit(centres, averaged["vin"], DRIFT_ORDER)
    drift, vout_phasor, _ = drift_fit(centres, averaged["vout"], DRIFT_ORDER)
    gain = abs(vout_phasor) / abs(vin_phasor)
    residual = wave["vout"] - np.polyval(drift[::-1], grid - np.mean(centres))
    return {"gain_db": 20 * math.log10(gain), "offset_uv": float(np.mean(wave["vout"])) / gain * 1e6,
            "ripple_mvpp": chop_ripple(grid, residual, 20e-9) * 1e3}


def model_chop(binary, params, folder):
    table = run_model(binary, params, folder / "model_chop.txt", mode="chop", stop_ms=4.06, record_from_ms=1.99)
    figures = chopped_figures(table, 2.0e-3)
    figures["offset_uv"] = abs(figures["offset_uv"])
    return figures


def held_gain(binary, params, folder, frequency):
    periods = max(8, math.ceil(frequency * 0.25e-3))
    settle_ms = max(1.0, 4e3 / frequency)
    stop_ms = settle_ms + periods * 1e3 / frequency + 0.01
    table = run_model(binary, params, folder / "model_held.txt", mode="held", frequency=frequency,
                      stop_ms=stop_ms, record_from_ms=settle_ms - 0.005)
    grid, wave = resample(table, settle_ms * 1e-3, (settle_ms * 1e-3) + periods / frequency, 20e-9)
    return abs(phasor(grid, wave["vout"], frequency)) / abs(phasor(grid, wave["vin"], frequency))


def model_bandwidth(binary, params, folder):
    reference = held_gain(binary, params, folder, 100.0)
    low, high = 100.0, 100e3
    if held_gain(binary, params, folder, high) > reference / math.sqrt(2):
        raise BenchError("the held model still has its gain at 100 kHz")
    for _ in range(14):
        middle = math.sqrt(low * high)
        if held_gain(binary, params, folder, middle) > reference / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def model_noise(binary, params, folder, gain_db):
    seconds = 1 / NOISE_BAND_HZ[0]
    table = run_model(binary, params, folder / "model_noise.txt", mode="noise", stop_ms=50 + seconds * 1e3,
                      record_from_ms=50, decimate=256)
    vout = table["vout"] - np.mean(table["vout"])
    step = float(np.mean(np.diff(table["time"])))
    spectrum = np.abs(np.fft.rfft(vout)) ** 2 * 2 * step / len(vout)
    frequency = np.fft.rfftfreq(len(vout), step)
    band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    output_rms = math.sqrt(float(np.sum(spectrum[band])) * (frequency[1] - frequency[0]))
    return output_rms / 10 ** (gain_db / 20) * 1e6


def main():
    parser = argparse.ArgumentParser(description="model parameters from block simulations, model against transistors")
    parser.parse_args()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: error: {missing} is not set; run through signoff", file=sys.stderr)
        return 1

    chop = None
    try:
        netlist_text = Path(netlist).read_text()
        miller = "\n".join([".subckt miller top bottom"] + miller_lines(netlist_text) + [".ends"]) + "\n"

        # Start the transistors' chopped run, then the short block runs beside it
        chop_deck = write_deck("benches/chop.sp", run_dir / "chop", header, netlist)
        chop = start_ngspice(chop_deck)
        blocks_deck = write_deck("benches/model/blocks.sp", run_dir / "blocks", header, netlist, {"miller.inc": miller})
        blocks_log = finish_held(start_ngspice(blocks_deck), blocks_deck)
        array_deck = write_deck("benches/model/array.sp", run_dir / "array", header, netlist)
        blocks_log += finish_held(start_ngspice(array_deck), array_deck)
        held_deck = write_deck("benches/model/held.sp", run_dir / "held", header, netlist)
        held_log = finish_held(start_ngspice(held_deck), held_deck)
        noise_deck = write_deck("benches/noise.sp", run_dir / "noise", header, netlist)
        finish_held(start_ngspice(noise_deck), noise_deck)

        # Fold the held-phase noise into the chopped estimate
        fold = subprocess.run([sys.executable, str(ROOT / "scripts/noise_fold.py"),
                               "--phase1", str(run_dir / "noise/noise_phase1.txt"),
                               "--phase2", str(run_dir / "noise/noise_phase2.txt"),
                               "--domains", str(ROOT / "benches/noise_domains.txt")],
                              capture_output=True, text=True)
        (run_dir / "noise/fold.log").write_text(fold.stdout + fold.stderr)
        if fold.returncode != 0:
            raise BenchError("noise_fold failed, see noise/fold.log")
        irn_uvrms = echoed(fold.stdout, "irn_uvrms")

        # Write the model's parameters
        parameters = model_parameters(blocks_log, held_log, run_dir / "held/held_ac.txt", irn_uvrms)
        params = run_dir / "model_params.txt"
        params.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
        log(f"parameters in {params}")

        # Keep the noise out of the gain and bandwidth runs, where it would read as a gain error
        quiet = run_dir / "model_params_noiseless.txt"
        quiet.write_text(params.read_text() + "noise_density 0\n")

        # Run the model
        binary = build_model(run_dir / "model")
        chopped = model_chop(binary, quiet, run_dir / "model")
        bandwidth_hz = model_bandwidth(binary, quiet, run_dir / "model")
        noise_uvrms = model_noise(binary, params, run_dir / "model", chopped["gain_db"])

        # Measure the transistors' gain as the chop bench does
        finish_ngspice(chop, chop_deck)
        measure = subprocess.run([sys.executable, str(ROOT / "scripts/chop_measure.py"), str(run_dir / "chop/chop.dat"),
                                  "--start", "2.0e-3", "--periods", "1"], capture_output=True, text=True)
        (run_dir / "chop/measure.log").write_text(measure.stdout + measure.stderr)
        if measure.returncode != 0:
            raise BenchError("chop_measure failed, see chop/measure.log")
        transistor_gain_db = echoed(measure.stdout, "gain_db")
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    finally:
        if chop is not None and chop.poll() is None:
            chop.kill()

    # Report
    print(f"gain_error_db = {abs(chopped['gain_db'] - transistor_gain_db):.4f}")
    print(f"model_gain_db = {chopped['gain_db']:.4f}")
    print(f"transistor_gain_db = {transistor_gain_db:.4f}")
    print(f"model_bw_khz = {bandwidth_hz / 1e3:.4g}")
    print(f"model_offset_uv = {chopped['offset_uv']:.4g}")
    print(f"model_ripple_mvpp = {chopped['ripple_mvpp']:.4g}")
    print(f"model_noise_uvrms = {noise_uvrms:.4g}")
    print(f"cin_pf = {parameters['cin'] * 1e12:.4g}")
    print(f"cfb_ff = {parameters['cfb'] * 1e15:.4g}")
    print(f"cp_pf = {parameters['cp'] * 1e12:.4g}")
    print(f"cm_pf = {parameters['cm'] * 1e12:.4g}")
    print(f"gm1_us = {parameters['gm1'] * 1e6:.4g}")
    print(f"a0_db = {20 * math.log10(parameters['a0']):.4g}")
    print(f"f2_mhz = {parameters['f2'] / 1e6:.4g}")
    print(f"rp_gohm = {parameters['rp'] / 1e9:.4g}")
    print(f"rsettle_mohm = {parameters['rsettle'] / 1e6:.4g}")
    print(f"vos_pair_uv = {parameters['vos_pair'] * 1e6:.4g}")
    print(f"vos_res_uv = {parameters['vos_res'] * 1e6:.4g}")
    print(f"noise_density_nv = {parameters['noise_density'] * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
