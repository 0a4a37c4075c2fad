# Chop bench measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import chop_measure  # noqa: E402

START = 2e-3


def synthetic(path, gain=100.0, out_dc=1.5e-3, ripple_pp=30e-3, supply_current=-50e-6, slope=0.0,
              s_signal=0.0, out_drift=None, ripple_phase=0.0, square=False):
    time = np.linspace(0, 4.2e-3, 42001)
    vin = 0.5e-3 * np.sin(2 * math.pi * 500 * time)
    phase = (time * 20e3 + ripple_phase) % 1.0
    triangle = ripple_pp * (np.abs(2 * phase - 1) - 0.5)
    if square:
        triangle = ripple_pp * (np.where(phase < 0.5, 0.5, -0.5))
    vout = gain * vin + out_dc + triangle + 2e-3 * np.sin(2 * math.pi * 1500 * time)
    if out_drift is not None:
        vout = vout + out_drift(time)
    columns = {
        "time": time,
        "vin": vin,
        "vout": vout,
        "vout_cm": np.full_like(time, 0.9),
        "ivdd": np.full_like(time, supply_current),
        "vsup": np.full_like(time, 1.8),
        "vs_diff": slope * time + s_signal * np.sin(2 * math.pi * 500 * time + 0.7)
        + 1e-6 * (np.abs(2 * phase - 1) - 0.5),
        "vs_cm": np.full_like(time, 0.905),
        "vcm_ref": np.full_like(time, 0.9),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(chop_measure.COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in chop_measure.COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "chop_measure.py"), str(path),
                           "--start", str(START), *extra], capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_gain_offset_ripple(tmp_path):
    print("checking gain, offset, ripple and power of a known signal")
    measured = figures(synthetic(tmp_path / "chop.dat"))
    assert measured["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert measured["offset_uv"] == pytest.approx(15.0, rel=0.01)
    assert measured["ripple_mvpp"] == pytest.approx(30.0, rel=0.02)
    assert measured["power_uw"] == pytest.approx(90.0, rel=1e-6)


def test_half_gain_and_negative_offset(tmp_path):
    print("checking that a 6 dB lower gain and a negative output offset are read as such")
    measured = figures(synthetic(tmp_path / "chop.dat", gain=50.0, out_dc=-1.5e-3))
    assert measured["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert measured["offset_uv"] == pytest.approx(30.0, rel=0.01)
    assert measured["out_dc_mv"] == pytest.approx(-1.5, rel=0.01)


def test_ripple_scales(tmp_path):
    print("checking that twice the ripple reads twice")
    small = figures(synthetic(tmp_path / "small.dat", ripple_pp=10e-3))["ripple_mvpp"]
    large = figures(synthetic(tmp_path / "large.dat", ripple_pp=20e-3))["ripple_mvpp"]
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_drift_sign(tmp_path):
    print("checking the sign and size of the summing-node drift")
    rising = figures(synthetic(tmp_path / "up.dat", slope=1e-3))["s_drift_uv_per_ms"]
    falling = figures(synthetic(tmp_path / "down.dat", slope=-1e-3))["s_drift_uv_per_ms"]
    assert rising == pytest.approx(1.0, rel=0.01)
    assert falling == pytest.approx(-1.0, rel=0.01)


def test_drift_ignores_the_signal_on_s(tmp_path):
    print("checking that a 500 Hz component on S does not read as drift, in both signs")
    still = figures(synthetic(tmp_path / "still.dat", s_signal=2e-6))["s_drift_uv_per_ms"]
    rising = figures(synthetic(tmp_path / "up.dat", slope=3e-3, s_signal=2e-6))["s_drift_uv_per_ms"]
    falling = figures(synthetic(tmp_path / "down.dat", slope=-2e-3, s_signal=-2e-6))["s_drift_uv_per_ms"]
    assert abs(still) < 0.02
    assert rising == pytest.approx(3.0, rel=0.01)
    assert falling == pytest.approx(-2.0, rel=0.01)


def test_gain_ignores_output_ramp(tmp_path):
    print("checks that a settling output DC of 2 mV/ms, in both signs, does not read as gain")
    for slope in (2.0, -2.0):
        measured = figures(synthetic(tmp_path / "chop.dat", out_dc=0.38, out_drift=lambda time: slope * (time - START)))
        print(f"slope {slope} V/s: gain {measured['gain_db']:.4f} dB")
        assert measured["gain_db"] == pytest.approx(40.0, abs=0.005)
        assert measured["ripple_mvpp"] == pytest.approx(30.0, rel=0.02)


def test_gain_ignores_exponential_settling(tmp_path):
    print("checks the gain under an output DC settling with 2.3 ms, as the electrodes' DC load sets it, in both signs")
    for sign in (1.0, -1.0):
        drift = lambda time: sign * 8e-3 * np.exp(-time / 2.3e-3)  # noqa: E731
        measured = figures(synthetic(tmp_path / "chop.dat", out_dc=0.38 * sign, out_drift=drift))
        print(f"sign {sign}: gain {measured['gain_db']:.4f} dB")
        assert measured["gain_db"] == pytest.approx(40.0, abs=0.01)


def test_gain_ignores_ripple_of_any_phase(tmp_path):
    print("checks that a 20 kHz triangle or square of any phase leaves the gain and the drift alone")
    for square in (False, True):
        for ripple_phase in (0.1, 0.37, 0.8):
            measured = figures(synthetic(tmp_path / "chop.dat", ripple_pp=11e-3, ripple_phase=ripple_phase, square=square))
            print(f"square {square}, phase {ripple_phase}: gain {measured['gain_db']:.4f} dB, "
                  f"ripple {measured['ripple_mvpp']:.3f} mVpp")
            assert measured["gain_db"] == pytest.approx(40.0, abs=0.005)
            assert measured["ripple_mvpp"] == pytest.approx(11.0, rel=0.05)
            assert abs(measured["s_drift_uv_per_ms"]) < 0.05


def test_missing_file_fails(tmp_path):
    print("checking that a missing table fails")
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert " = " not in result.stdout


def test_garbled_line_fails(tmp_path):
    print("checking that a garbled line fails")
    path = synthetic(tmp_path / "chop.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_column_fails(tmp_path):
    print("checking that a table without the supply current fails")
    path = synthetic(tmp_path / "chop.dat")
    text = path.read_text().replace("ivdd", "iother", 1)
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "ivdd" in result.stderr


def test_short_run_fails(tmp_path):
    print("checking that a window beyond the end of the run fails")
    result = run(synthetic(tmp_path / "chop.dat"), "--periods", "2")
    assert result.returncode != 0
    assert "covers" in result.stderr


def test_missing_cpu_time_fails(tmp_path):
    print("checking that a log without the CPU time fails")
    log = tmp_path / "run.log"
    log.write_text("no timing here\n")
    result = run(synthetic(tmp_path / "chop.dat"), "--log", str(log))
    assert result.returncode != 0
    assert "cpu_s" in result.stderr
