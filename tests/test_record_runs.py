# Record collection tests

import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "record_runs.py"
CASE = ROOT / "tests" / "cases" / "records" / "input_range"
RANGE_FIGURES = ["out_cm_mv", "gain_db", "ripple_mvpp", "out_dc_mv"]

sys.path.insert(0, str(ROOT / "scripts"))
import record_runs  # noqa: E402


def collect(out, record, *extra):
    command = [sys.executable, str(SCRIPT), "--config", "benches/records.toml", "--collect-only",
               "--out", str(out), "--record", str(record), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def read_rows(record):
    with open(record) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def range_args(offsets):
    return ["--bench", "chop", "--corners", "tt", "--at", f"electrode_offset={offsets}",
            "--at-column", "electrode_offset_mv", "--at-scale", "1e3", "--figures", *RANGE_FIGURES]


def held_tree(out, corner_values):
    for corner, values in corner_values.items():
        for sample, value in enumerate(values, start=1):
            folder = out / "spec" / "held_offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"out_offset_a_mv = {value}\nout_offset_b_mv = {-value / 2}\n")


def test_spice_numbers():
    print("checking SPICE suffixes and signs")
    assert record_runs.spice_number("2m") == pytest.approx(2e-3)
    assert record_runs.spice_number("-4.5u") == pytest.approx(-4.5e-6)
    assert record_runs.spice_number("1meg") == pytest.approx(1e6)
    assert record_runs.spice_number("0.0") == 0.0
    with pytest.raises(record_runs.RecordError):
        record_runs.spice_number("two")


def test_input_range_known_answer(tmp_path):
    print("checking the electrode offset column and figures of three recorded points")
    record = tmp_path / "input_range.csv"
    result = collect(CASE, record, *range_args("0,2m,-2m"))
    assert result.returncode == 0, result.stderr
    rows = read_rows(record)
    assert [row["electrode_offset_mv"] for row in rows] == ["0", "2", "-2"]
    assert [row["status"] for row in rows] == ["ok", "ok", "ok"]
    assert [float(row["out_dc_mv"]) for row in rows] == [1.25, 191.5, -190.5]
    assert [float(row["out_cm_mv"]) for row in rows] == [900.5, 912.25, 887.75]
    assert rows[1]["run"].endswith("tt_electrode_offset_2m")
    assert rows[0]["netlist"] == "extracted core"


def test_missing_point_is_recorded_as_failed(tmp_path):
    print("checking that a point without a run folder is recorded as failed")
    record = tmp_path / "input_range.csv"
    result = collect(CASE, record, *range_args("0,2m,4m"))
    assert result.returncode == 0, result.stderr
    rows = read_rows(record)
    assert [row["status"] for row in rows] == ["ok", "ok", "failed"]
    assert rows[2]["note"] == "no run folder"
    assert rows[2]["out_dc_mv"] == ""


def test_garbled_figure_is_recorded_as_failed(tmp_path):
    print("checking that a run with a garbled figure is recorded as failed")
    out = tmp_path / "input_range"
    shutil.copytree(CASE, out)
    post = out / "spec" / "chop" / "tt_electrode_offset_2m" / "post.log"
    post.write_text(post.read_text().replace("out_dc_mv = 191.5", "out_dc_mv = garbage"))
    record = tmp_path / "input_range.csv"
    result = collect(out, record, *range_args("0,2m"))
    assert result.returncode == 0, result.stderr
    rows = read_rows(record)
    assert [row["status"] for row in rows] == ["ok", "failed"]
    assert "out_dc_mv" in rows[1]["note"]


def test_worst_in_both_orders(tmp_path):
    print("checking that the largest offset magnitude is taken whatever the order")
    out = tmp_path / "held"
    held_tree(out, {"tt": [1.5, -3.0], "fast_hot": [-3.0, 1.5]})
    result = collect(out, tmp_path / "held.csv", "--bench", "held_offset", "--corners", "tt", "fast_hot",
                     "--samples", "2", "--figures", "out_offset_a_mv", "out_offset_b_mv",
                     "--worst", "out_offset_a_mv")
    assert result.returncode == 0, result.stderr
    assert "worst out_offset_a_mv at tt = -3 " in result.stdout
    assert "worst out_offset_a_mv at fast_hot = -3 " in result.stdout
    rows = read_rows(tmp_path / "held.csv")
    assert [(row["corner"], row["sample"]) for row in rows] == [("tt", "1"), ("tt", "2"),
                                                                ("fast_hot", "1"), ("fast_hot", "2")]
    assert float(rows[1]["out_offset_b_mv"]) == 1.5


def test_no_runs_fails(tmp_path):
    print("checking that an empty run folder fails without writing a record")
    record = tmp_path / "input_range.csv"
    result = collect(tmp_path / "absent", record, *range_args("0,2m"))
    assert result.returncode != 0
    assert "no runs" in result.stderr
    assert not record.exists()


def test_unknown_worst_figure_fails(tmp_path):
    print("checking that a worst figure outside the recorded ones is refused")
    out = tmp_path / "held"
    held_tree(out, {"tt": [1.5, -3.0]})
    result = collect(out, tmp_path / "held.csv", "--bench", "held_offset", "--corners", "tt", "--samples", "2",
                     "--figures", "out_offset_a_mv", "--worst", "out_offset_b_mv")
    assert result.returncode != 0
    assert "out_offset_b_mv" in result.stderr
    assert not (tmp_path / "held.csv").exists()


def test_transient_fallback_is_doubtful(tmp_path):
    print("checking that a run solved through the transient fallback is marked and left out of the worst")
    out = tmp_path / "held"
    held_tree(out, {"slow_cold": [-55.0, 2.0]})
    log = out / "spec" / "held_offset" / "slow_cold_sample_1" / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    result = collect(out, tmp_path / "held.csv", "--bench", "held_offset", "--corners", "slow_cold",
                     "--samples", "2", "--figures", "out_offset_a_mv", "--worst", "out_offset_a_mv",
                     "--fallback-doubtful")
    assert result.returncode == 0, result.stderr
    rows = read_rows(tmp_path / "held.csv")
    assert [row["status"] for row in rows] == ["doubtful", "ok"]
    assert float(rows[0]["out_offset_a_mv"]) == -55.0
    assert "worst out_offset_a_mv at slow_cold = 2 " in result.stdout
