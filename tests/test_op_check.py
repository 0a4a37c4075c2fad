# Operating point check tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "op_check.py"
CASES = ROOT / "tests" / "cases" / "op"

DC_LOG = """Circuit: * run at ss, 1.62 v, 0 c
ac: run 0, phase 0, settle 0, kind 0
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
ac: run 1, phase 1, settle 0, kind 0
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

FALLBACK_LOG = """Circuit: * run at ss, 1.62 v, 0 c
ac: run 0, phase 0, settle 0, kind 0
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
ac: run 1, phase 1, settle 0, kind 0
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def run_check(*logs):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, logs)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def simulate(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / deck, folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    assert code == 0
    return log


def vcm_ref_error_mv(log):
    for line in log.read_text().splitlines():
        if line.startswith("vcm_ref_error_mv = "):
            return float(line.split(" = ")[1])
    raise AssertionError("vcm_ref_error_mv not printed")


def test_ngspice_fallback_fails(tmp_path):
    print("checks that ngspice's transient operating point on the VCM_REF tap fails, and that it left the tap low")
    log = simulate("tap_fallback.sp", tmp_path)
    assert vcm_ref_error_mv(log) > 100
    result = run_check(log)
    assert result.returncode != 0
    assert "fell back to a transient operating point" in result.stderr


def test_ngspice_dc_passes(tmp_path):
    print("checks that the same tap solved at DC passes, at VDD/2")
    log = simulate("tap_dc.sp", tmp_path)
    assert vcm_ref_error_mv(log) < 1e-3
    result = run_check(log)
    assert result.returncode == 0
    assert "1 analyses" in result.stdout


def test_fallback_in_a_later_analysis_fails(tmp_path):
    print("checks that a fallback in the second of two analyses fails and names the run before it")
    log = tmp_path / "run.log"
    log.write_text(FALLBACK_LOG)
    result = run_check(log)
    assert result.returncode != 0
    assert "line 14 after 'ac: run 1, phase 1, settle 0, kind 0'" in result.stderr


def test_gmin_stepping_passes(tmp_path):
    print("checks that an operating point reached by gmin stepping passes")
    log = tmp_path / "run.log"
    log.write_text(DC_LOG)
    result = run_check(log)
    assert result.returncode == 0
    assert "2 analyses" in result.stdout


def test_any_of_several_logs_fails(tmp_path):
    print("checks that one log with a fallback fails the check, in either order")
    good = tmp_path / "good.log"
    bad = tmp_path / "bad.log"
    good.write_text(DC_LOG)
    bad.write_text(FALLBACK_LOG)
    assert run_check(good, bad).returncode != 0
    assert run_check(bad, good).returncode != 0


def test_missing_log_fails(tmp_path):
    print("checks that a missing log fails")
    result = run_check(tmp_path / "absent.log")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_log_without_analysis_fails(tmp_path):
    print("checks that a log in which nothing was simulated fails")
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt, 1.8 v, 27 c\nError: unknown subckt: xdut\n")
    result = run_check(log)
    assert result.returncode != 0
    assert "records no analysis" in result.stderr
