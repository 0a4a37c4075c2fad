# CMRR measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cmrr_measure.py"


def table(path, gain=100.0, cm_gain=1e-3):
    time = np.linspace(0, 22e-3, 88001)
    vin = 0.5e-3 * np.sin(2 * math.pi * 500 * time)
    vin_cm = 50e-3 * np.sin(2 * math.pi * 50 * time)
    vout = gain * vin + cm_gain * vin_cm + 1e-3
    np.savetxt(path, np.column_stack([time, vin, vin_cm, vout]), header="time vin vin_cm vout", comments="")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--start", "1.5e-3"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("gain,cm_gain", [(100.0, 1e-3), (50.0, 2e-3)])
def test_known_cmrr(tmp_path, gain, cm_gain):
    print(f"checking CMRR for a gain of {gain} and a common-mode gain of {cm_gain}")
    result = run(table(tmp_path / "c.dat", gain, cm_gain))
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(gain / cm_gain), abs=0.05)


def test_garbled_table_fails(tmp_path):
    print("checking that a table with a missing column fails")
    path = table(tmp_path / "c.dat")
    path.write_text(path.read_text().replace("vin_cm", "vcm", 1))
    result = run(path)
    assert result.returncode != 0
    assert "vin_cm" in result.stderr
