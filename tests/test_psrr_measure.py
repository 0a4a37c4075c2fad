# PSRR measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "psrr_measure.py"


def table(path, gain=100.0, leak=1e-3, cm_leak=0.5, supply_amplitude=50e-3):
    time = np.linspace(0, 22e-3, 88001)
    vin = 0.5e-3 * np.sin(2 * math.pi * 500 * time)
    ripple = supply_amplitude * np.sin(2 * math.pi * 50 * time)
    triangle = 0.15 * (np.abs(2 * ((time * 20e3) % 1.0) - 1) - 0.5)
    vsup = 1.8 + ripple
    vout = gain * vin + leak * ripple + triangle + 1e-3
    vout_cm = 0.9 + cm_leak * ripple
    np.savetxt(path, np.column_stack([time, vin, vsup, vout, vout_cm]),
               header="time vin vsup vout vout_cm", comments="")
    return path


def run(path, start="1.5e-3"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--start", start],
                          capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


@pytest.mark.parametrize("gain,leak", [(100.0, 1e-3), (100.0, -1e-3), (50.0, 2e-3), (50.0, -2e-3)])
def test_known_psrr(tmp_path, gain, leak):
    print(f"checking PSRR for a gain of {gain} and a supply leak of {leak}")
    measured = figures(table(tmp_path / "p.dat", gain, leak))
    assert measured["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)
    assert measured["supply_gain_db"] == pytest.approx(20 * math.log10(abs(leak)), abs=0.05)
    assert measured["psrr_db"] == pytest.approx(20 * math.log10(gain / abs(leak)), abs=0.05)


@pytest.mark.parametrize("cm_leak", [0.5, -0.25])
def test_output_common_mode(tmp_path, cm_leak):
    print(f"checking the output common mode's supply gain for {cm_leak}")
    measured = figures(table(tmp_path / "p.dat", cm_leak=cm_leak))
    assert measured["out_cm_supply_gain_db"] == pytest.approx(20 * math.log10(abs(cm_leak)), abs=0.05)


def test_supply_amplitude_cancels(tmp_path):
    print("checking that half the supply swing leaves the supply gain alone")
    full = figures(table(tmp_path / "full.dat"))
    half = figures(table(tmp_path / "half.dat", supply_amplitude=25e-3))
    assert half["supply_gain_db"] == pytest.approx(full["supply_gain_db"], abs=0.05)


def test_missing_column_fails(tmp_path):
    print("checking that a table without vsup fails")
    path = table(tmp_path / "p.dat")
    path.write_text(path.read_text().replace("vsup", "vdd", 1))
    result = run(path)
    assert result.returncode != 0
    assert "vsup" in result.stderr


def test_garbled_row_fails(tmp_path):
    print("checking that a row with text in it fails")
    path = table(tmp_path / "p.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " nonsense ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(path).returncode != 0


def test_missing_file_fails(tmp_path):
    print("checking that a missing table fails")
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_flat_supply_fails(tmp_path):
    print("checking that a supply without 50 Hz fails")
    result = run(table(tmp_path / "p.dat", supply_amplitude=0.0))
    assert result.returncode != 0
    assert "supply" in result.stderr


def test_short_run_fails(tmp_path):
    print("checking that a window past the end of the run fails")
    assert run(table(tmp_path / "p.dat"), start="5e-3").returncode != 0


def test_repeated_time_is_dropped(tmp_path):
    print("checking that a row repeating the time before it is dropped, as wrdata's rounding makes")
    path = table(tmp_path / "p.dat", gain=50.0, leak=-2e-3)
    lines = path.read_text().splitlines()
    lines.insert(40000, lines[40000])
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "dropped 1 rows" in result.stderr
    measured = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert measured["psrr_db"] == pytest.approx(20 * math.log10(50.0 / 2e-3), abs=0.05)


def test_time_going_back_fails(tmp_path):
    print("checking that time running backwards fails")
    path = table(tmp_path / "p.dat")
    lines = path.read_text().splitlines()
    lines[40000], lines[40001] = lines[40001], lines[40000]
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "increasing" in result.stderr
