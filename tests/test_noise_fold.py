# Noise folding tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_fold.py"
CASES = ROOT / "tests" / "cases" / "noise"
WORK = ROOT / "build" / "tests" / "noise_fold"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CHOP_HZ = 20000.0
HARMONICS = 19
LOW_HZ, HIGH_HZ = 0.5, 1000.0


@pytest.fixture
def workdir(request):
    path = WORK / request.node.name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def run_fold(directory, domains, *extra, netlist=CASES / "synthetic.sp"):
    command = [
        sys.executable, str(SCRIPT),
        "--phase1", str(directory / "noise_phase1.txt"),
        "--phase2", str(directory / "noise_phase2.txt"),
        "--domains", str(domains), *extra,
    ]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


def thermal(resistance):
    return 4 * BOLTZMANN * KELVIN * resistance


def write_table(path, frequency, gain, devices):
    """Write a wrdata-style table; devices maps a name to its input-referred V^2/Hz."""
    names = ["frequency", "frequency", "gain", "inoise_spectrum"]
    columns = [frequency, frequency, gain, None]
    output_power = np.zeros_like(frequency)
    for device, power in devices.items():
        names.append(f"onoise_{device}")
        columns.append(gain * np.sqrt(power))
        names.append(f"onoise_{device}_thermal")
        columns.append(gain * np.sqrt(power))
        output_power += gain**2 * power
    names.append("onoise_spectrum")
    columns.append(np.sqrt(output_power))
    columns[3] = np.sqrt(output_power) / gain
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def lorentzian_integral(level, corner, low, high):
    """Integral of level/(1+(f/corner)^2) from low to high."""
    return level * corner * (math.atan(high / corner) - math.atan(low / corner))


def grid():
    return np.geomspace(0.1, 1e6, 7 * 40 + 1)


def gain_curve(frequency):
    return 100 / np.sqrt(1 + (frequency / 5000) ** 2)


# known answers

def test_baseband_lowpass_known_answer(workdir):
    print("checks a baseband resistor through a 300 Hz low-pass, unequal in the two phases, against the closed form")
    frequency = grid()
    corner = 300.0
    for phase, resistance in (("1", 51e3), ("2", 102e3)):
        power = thermal(resistance) / (1 + (frequency / corner) ** 2)
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency),
                    {"r.xelectrode.r1": power, "r.xswitch.r1": np.zeros_like(frequency)})
    result = run_fold(workdir, CASES / "synthetic.domains")
    assert result.returncode == 0
    expected = math.sqrt(sum(lorentzian_integral(thermal(r), corner, LOW_HZ, HIGH_HZ) for r in (51e3, 102e3)) / 2)
    measured = figure(result.stdout, "irn_uvrms") * 1e-6
    print(f"expected {expected * 1e6:.5g} uVrms, measured {measured * 1e6:.5g} uVrms")
    assert measured == pytest.approx(expected, rel=0.01)
    assert "estimate" in result.stdout


def test_modulated_lowpass_known_answer(workdir):
    print("checks a modulated resistor through a 30 kHz low-pass against the closed-form sum over odd harmonics")
    frequency = grid()
    corner = 30e3
    resistance = 10e3
    for phase in ("1", "2"):
        power = thermal(resistance) / (1 + (frequency / corner) ** 2)
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency),
                    {"r.xelectrode.r1": np.zeros_like(frequency), "r.xswitch.r1": power})
    result = run_fold(workdir, CASES / "synthetic.domains")
    assert result.returncode == 0
    expected_power = 0.0
    for order in range(1, HARMONICS + 1, 2):
        weight = (2 / (math.pi * order)) ** 2
        shift = order * CHOP_HZ
        lower = lorentzian_integral(thermal(resistance), corner, shift - HIGH_HZ, shift - LOW_HZ)
        upper = lorentzian_integral(thermal(resistance), corner, shift + LOW_HZ, shift + HIGH_HZ)
        expected_power += weight * (lower + upper)
    expected = math.sqrt(expected_power)
    measured = figure(result.stdout, "irn_uvrms") * 1e-6
    print(f"expected {expected * 1e6:.5g} uVrms, measured {measured * 1e6:.5g} uVrms")
    assert measured == pytest.approx(expected, rel=0.01)
    assert figure(result.stdout, "irn_baseband_uvrms") == 0


def test_modulated_white_keeps_truncated_power(workdir):
    print("checks that a white modulated source folds back to its own level, less the harmonics past k = 19")
    frequency = grid()
    resistance = 20e3
    for phase in ("1", "2"):
        power = np.full_like(frequency, thermal(resistance))
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency),
                    {"r.xelectrode.r1": np.zeros_like(frequency), "r.xswitch.r1": power})
    result = run_fold(workdir, CASES / "synthetic.domains")
    assert result.returncode == 0
    kept = 8 / math.pi**2 * sum(1 / order**2 for order in range(1, HARMONICS + 1, 2))
    expected = math.sqrt(thermal(resistance) * (HIGH_HZ - LOW_HZ) * kept)
    measured = figure(result.stdout, "irn_modulated_uvrms") * 1e-6
    print(f"kept share {kept:.4f}, expected {expected * 1e6:.5g} uVrms, measured {measured * 1e6:.5g} uVrms")
    assert measured == pytest.approx(expected, rel=0.005)
    assert "k = 19" in result.stdout


def test_ngspice_table_two_resistors(workdir):
    print("checks the ngspice wrdata format: electrode resistor at baseband, subcircuit resistor modulated")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "two_resistors.sp", workdir)
    simulation = subprocess.run(["ngspice", "-b", "two_resistors.sp"], cwd=workdir, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = run_fold(workdir, CASES / "two_resistors.domains", netlist=workdir / "two_resistors.sp")
    assert result.returncode == 0
    kept = 8 / math.pi**2 * sum(1 / order**2 for order in range(1, HARMONICS + 1, 2))
    baseband = math.sqrt(thermal(51e3) * (HIGH_HZ - LOW_HZ))
    modulated = math.sqrt(thermal(2e3) * (HIGH_HZ - LOW_HZ) * kept)
    print(f"expected {baseband * 1e6:.5g} and {modulated * 1e6:.5g} uVrms")
    assert figure(result.stdout, "irn_baseband_uvrms") * 1e-6 == pytest.approx(baseband, rel=0.005)
    assert figure(result.stdout, "irn_modulated_uvrms") * 1e-6 == pytest.approx(modulated, rel=0.005)
    assert "r.xchop.rsw" in result.stdout


# inputs that must fail

def valid_tables(directory):
    frequency = grid()
    for phase in ("1", "2"):
        write_table(
            directory / f"noise_phase{phase}.txt", frequency, gain_curve(frequency),
            {"r.xelectrode.r1": np.full_like(frequency, thermal(51e3)), "r.xswitch.r1": np.full_like(frequency, thermal(2e3))},
        )


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def assert_fails(result, message):
    assert result.returncode != 0
    assert "irn_uvrms" not in result.stdout
    assert message in result.stderr


def test_missing_table_fails(workdir):
    print("checks that a missing phase 2 table fails")
    valid_tables(workdir)
    (workdir / "noise_phase2.txt").unlink()
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "does not exist")


def test_garbled_line_fails(workdir):
    print("checks that a line with text in a number field fails")
    valid_tables(workdir)
    edit_line(workdir / "noise_phase1.txt", 30, lambda line: line.replace("e", "x", 3))
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "not a number")


def test_short_line_fails(workdir):
    print("checks that a truncated line fails")
    valid_tables(workdir)
    edit_line(workdir / "noise_phase2.txt", 12, lambda line: " ".join(line.split()[:-2]))
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "fields where the header has")


def test_nan_fails(workdir):
    print("checks that a NaN density fails")
    valid_tables(workdir)
    edit_line(workdir / "noise_phase1.txt", 40, lambda line: " ".join(line.split()[:5] + ["nan"] + line.split()[6:]))
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "NaN")


def test_missing_gain_column_fails(workdir):
    print("checks that a table without the gain column fails")
    valid_tables(workdir)
    path = workdir / "noise_phase1.txt"
    path.write_text(path.read_text().replace(" gain ", " ratio ", 1))
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "no 'gain' column")


def test_missing_device_column_fails(workdir):
    print("checks that a device present in one phase only fails")
    valid_tables(workdir)
    frequency = grid()
    write_table(
        workdir / "noise_phase2.txt", frequency, gain_curve(frequency),
        {"r.xelectrode.r1": np.full_like(frequency, thermal(51e3))},
    )
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "device columns differ")


def test_unmatched_device_fails(workdir):
    print("checks that a device that no rule places fails")
    valid_tables(workdir)
    domains = workdir / "partial.domains"
    domains.write_text("baseband cell=electrode\n")
    assert_fails(run_fold(workdir, domains), "no domain for r.xswitch.r1 (cell switch)")


def test_garbled_domain_map_fails(workdir):
    print("checks that a domain map line with an unknown domain fails")
    valid_tables(workdir)
    domains = workdir / "garbled.domains"
    domains.write_text("baseband cell=electrode\nchopped cell=switch\n")
    assert_fails(run_fold(workdir, domains), "expected 'baseband|modulated cell=CELL")


def test_rule_without_cell_fails(workdir):
    print("checks that a rule on gate nets alone fails")
    valid_tables(workdir)
    domains = workdir / "gate_only.domains"
    domains.write_text("baseband gate=bnc\nmodulated cell=electrode,switch\n")
    assert_fails(run_fold(workdir, domains), "expected 'baseband|modulated cell=CELL")


def test_missing_netlist_fails(workdir):
    print("checks that a missing netlist fails")
    valid_tables(workdir)
    assert_fails(run_fold(workdir, CASES / "synthetic.domains", netlist=workdir / "run.sp"), "does not exist")


def test_default_netlist_beside_tables(workdir):
    print("checks that the netlist is read from run.sp beside the tables by default")
    valid_tables(workdir)
    shutil.copy(CASES / "synthetic.sp", workdir / "run.sp")
    result = run_fold(workdir, CASES / "synthetic.domains", netlist=None)
    assert result.returncode == 0
    assert str(workdir / "run.sp") in result.stdout


def test_short_grid_fails(workdir):
    print("checks that a grid stopping short of 19 harmonics fails for a modulated source")
    frequency = np.geomspace(0.1, 1e5, 61)
    for phase in ("1", "2"):
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency),
                    {"r.xelectrode.r1": np.full_like(frequency, 1e-16), "r.xswitch.r1": np.full_like(frequency, 1e-16)})
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "does not cover")


def test_inconsistent_total_fails(workdir):
    print("checks that device columns that do not add up to onoise_spectrum fail")
    valid_tables(workdir)
    path = workdir / "noise_phase1.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("onoise_r.xswitch.r1")
    fields = lines[20].split()
    fields[column] = f"{float(fields[column]) * 3:.9e}"
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_fold(workdir, CASES / "synthetic.domains"), "do not add up")


# the front end's domain map on its two extractions

FRONTEND_DOMAINS = ROOT / "benches" / "noise_domains.txt"
KEPT = 8 / math.pi**2 * sum(1 / order**2 for order in range(1, HARMONICS + 1, 2))
SURROUNDINGS = {
    "r.xelectrodes.re_p": 51e3,
    "r.xelectrodes.re_n": 51e3,
    "r.xbench.rbias": 0.0,
    "m.xdut.xsecond.xoutp.msky130_fd_pr__nfet_01v8": 5e3,
    "r.xdut.xsecond.xoutr.x0.rbody": 1e3,
}
CASCODE = 1e6
CHOPPED = 20e3


def write_white(directory, resistances):
    """Both phases with a flat thermal density for each device, given as a resistance."""
    frequency = grid()
    devices = {name: np.full_like(frequency, thermal(value)) for name, value in resistances.items()}
    for phase in ("1", "2"):
        write_table(directory / f"noise_phase{phase}.txt", frequency, gain_curve(frequency), devices)


def expected_white(baseband, modulated):
    """Integrated uVrms of flat sources, each list of resistances in its domain."""
    width = HIGH_HZ - LOW_HZ
    return (math.sqrt(sum(thermal(value) for value in baseband) * width) * 1e6,
            math.sqrt(sum(thermal(value) for value in modulated) * width * KEPT) * 1e6)


def check_frontend(result, cascodes, chopped):
    assert result.returncode == 0
    baseband, modulated = expected_white(list(SURROUNDINGS.values()) + [CASCODE] * cascodes, [CHOPPED] * chopped)
    print(f"expected {baseband:.5g} uVrms baseband and {modulated:.5g} uVrms modulated")
    assert figure(result.stdout, "irn_baseband_uvrms") == pytest.approx(baseband, rel=0.005)
    assert figure(result.stdout, "irn_modulated_uvrms") == pytest.approx(modulated, rel=0.005)


def per_block_devices():
    devices = dict(SURROUNDINGS)
    devices["m.xdut.xchin.x0.msky130_fd_pr__pfet_01v8_lvt"] = CHOPPED
    for number, model in ((0, "pfet_01v8"), (1, "pfet_01v8_lvt"), (3, "nfet_01v8"), (5, "pfet_01v8_lvt")):
        devices[f"m.xdut.xfirst.x{number}.msky130_fd_pr__{model}"] = CHOPPED
    devices["m.xdut.xfirst.x2.msky130_fd_pr__pfet_01v8_lvt"] = CASCODE
    devices["m.xdut.xfirst.x4.msky130_fd_pr__nfet_01v8"] = CASCODE
    return devices


def test_frontend_per_block(workdir):
    print("checks the map on block-by-block extraction: gates on BNC and BPC at baseband, the rest of the first stage and CHin modulated")
    write_white(workdir, per_block_devices())
    result = run_fold(workdir, FRONTEND_DOMAINS, netlist=CASES / "per_block.sp")
    check_frontend(result, cascodes=2, chopped=5)
    assert "2 devices by 'baseband cell=first_stage,core gate=bnc,bpc'" in result.stdout


def test_frontend_renumbered_first_stage(workdir):
    print("checks that renumbering the extracted first stage moves the cascodes with their gates")
    swap = {"X1 ": "X2 ", "X2 ": "X1 ", "X3 ": "X4 ", "X4 ": "X3 "}
    text = (CASES / "per_block_cells.inc").read_text()
    text = "\n".join(swap.get(line[:3], line[:3]) + line[3:] for line in text.splitlines()) + "\n"
    (workdir / "per_block_cells.inc").write_text(text)
    shutil.copy(CASES / "per_block.sp", workdir / "run.sp")
    devices = dict(SURROUNDINGS)
    devices["m.xdut.xchin.x0.msky130_fd_pr__pfet_01v8_lvt"] = CHOPPED
    for number, model in ((0, "pfet_01v8"), (2, "pfet_01v8_lvt"), (4, "nfet_01v8"), (5, "pfet_01v8_lvt")):
        devices[f"m.xdut.xfirst.x{number}.msky130_fd_pr__{model}"] = CHOPPED
    devices["m.xdut.xfirst.x1.msky130_fd_pr__pfet_01v8_lvt"] = CASCODE
    devices["m.xdut.xfirst.x3.msky130_fd_pr__nfet_01v8"] = CASCODE
    write_white(workdir, devices)
    check_frontend(run_fold(workdir, FRONTEND_DOMAINS, netlist=None), cascodes=2, chopped=5)


def test_frontend_flat_core(workdir):
    print("checks the map on the core extracted as one flat cell, its devices numbered as one list")
    devices = dict(SURROUNDINGS)
    for number, model in ((1, "pfet_01v8_lvt"), (2, "nfet_01v8"), (3, "pfet_01v8_lvt"), (4, "pfet_01v8_lvt"), (5, "pfet_01v8")):
        devices[f"m.xdut.xcore.x{number}.msky130_fd_pr__{model}"] = CHOPPED
    devices["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"] = CASCODE
    devices["m.xdut.xcore.x6.msky130_fd_pr__pfet_01v8_lvt"] = CASCODE
    write_white(workdir, devices)
    result = run_fold(workdir, FRONTEND_DOMAINS, netlist=CASES / "flat_core.sp")
    check_frontend(result, cascodes=2, chopped=5)
    assert "5 devices by 'modulated cell=" in result.stdout


def test_frontend_device_missing_from_netlist_fails(workdir):
    print("checks that a noise source that the netlist does not hold fails")
    devices = per_block_devices()
    devices["m.xdut.xfirst.x7.msky130_fd_pr__nfet_01v8"] = CHOPPED
    write_white(workdir, devices)
    assert_fails(run_fold(workdir, FRONTEND_DOMAINS, netlist=CASES / "per_block.sp"),
                 "cannot place m.xdut.xfirst.x7.msky130_fd_pr__nfet_01v8: no element x7 in first_stage")


def test_frontend_rule_matching_nothing_fails(workdir):
    print("checks that a rule that matches no device fails, here cascode gates under other net names")
    write_white(workdir, per_block_devices())
    domains = workdir / "renamed.domains"
    domains.write_text(FRONTEND_DOMAINS.read_text().replace("gate=bnc,bpc", "gate=vbn_cas,vbp_cas"))
    assert_fails(run_fold(workdir, domains, netlist=CASES / "per_block.sp"),
                 "rule 'baseband cell=first_stage,core gate=vbn_cas,vbp_cas' matches no device")


def test_frontend_unknown_cell_fails(workdir):
    print("checks that a device in a cell that no rule names fails")
    write_white(workdir, per_block_devices())
    domains = workdir / "no_second_stage.domains"
    domains.write_text(FRONTEND_DOMAINS.read_text().replace("cell=second_stage,bias,clock_buffers", "cell=bias,clock_buffers"))
    result = run_fold(workdir, domains, netlist=CASES / "per_block.sp")
    assert_fails(result, "no domain for m.xdut.xsecond.xoutp.msky130_fd_pr__nfet_01v8 (cell second_stage, gate op)")
