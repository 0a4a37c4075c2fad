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


def run_fold(directory, domains, *extra):
    command = [
        sys.executable, str(SCRIPT),
        "--phase1", str(directory / "noise_phase1.txt"),
        "--phase2", str(directory / "noise_phase2.txt"),
        "--domains", str(domains), *extra,
    ]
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
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency), {"r.xelectrode.r1": power})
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
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency), {"r.xswitch.r1": power})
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
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency), {"r.xswitch.r1": power})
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
    result = run_fold(workdir, CASES / "two_resistors.domains")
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
    print("checks that a device that no pattern matches fails")
    valid_tables(workdir)
    domains = workdir / "partial.domains"
    domains.write_text("r.xelectrode.* baseband\n")
    assert_fails(run_fold(workdir, domains), "no domain for: r.xswitch.r1")


def test_garbled_domain_map_fails(workdir):
    print("checks that a domain map line with an unknown domain fails")
    valid_tables(workdir)
    domains = workdir / "garbled.domains"
    domains.write_text("r.xelectrode.* baseband\nr.xswitch.* chopped\n")
    assert_fails(run_fold(workdir, domains), "expected 'PATTERN baseband|modulated'")


def test_short_grid_fails(workdir):
    print("checks that a grid stopping short of 19 harmonics fails for a modulated source")
    frequency = np.geomspace(0.1, 1e5, 61)
    for phase in ("1", "2"):
        write_table(workdir / f"noise_phase{phase}.txt", frequency, gain_curve(frequency), {"r.xswitch.r1": np.full_like(frequency, 1e-16)})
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
