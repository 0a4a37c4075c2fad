# CMRR record reader tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cmrr_record.py"
HEADER = "# test record\ncorner,run,status,cmrr_db,gain_db,cm_gain_db\n"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_worst_in_both_orders(tmp_path):
    print("checking that the lowest CMRR is taken whatever the order")
    for order in ((95.0, 88.0, 101.0), (101.0, 95.0, 88.0)):
        path = tmp_path / "record.csv"
        body = "".join(f"{corner},{corner}_sample_1,ok,{value},40,-50\n"
                       for corner, value in zip(("tt", "slow_cold", "fast_hot"), order))
        path.write_text(HEADER + body)
        result = run(path)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == "cmrr_db = 88"


def test_failed_run_fails(tmp_path):
    print("checking that a failed run in the record fails")
    path = tmp_path / "record.csv"
    path.write_text(HEADER + "tt,tt,ok,95,40,-55\nslow_cold,slow_cold,failed,,,\nfast_hot,fast_hot,ok,96,40,-56\n")
    result = run(path)
    assert result.returncode != 0
    assert "slow_cold" in result.stderr


def test_missing_corner_fails(tmp_path):
    print("checking that a record without every corner fails")
    path = tmp_path / "record.csv"
    path.write_text(HEADER + "tt,tt,ok,95,40,-55\n")
    result = run(path)
    assert result.returncode != 0
    assert "fast_hot" in result.stderr


def test_missing_record_fails(tmp_path):
    print("checking that a missing record fails")
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_required_corners_only(tmp_path):
    print("checking that a record holding only the required corner is read")
    path = tmp_path / "record.csv"
    path.write_text(HEADER + "tt,tt,ok,95,40,-55\ntt,tt_sample_1,ok,93.5,40,-53.5\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--require", "tt"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "cmrr_db = 93.5"
