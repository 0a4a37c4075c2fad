# Offset record tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import offset_record  # noqa: E402


def make_run(folder, out_dc_mv, gain_db=40.0):
    for number, value in enumerate(out_dc_mv, start=1):
        sample = folder / "spec" / "chop" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        offset = abs(value) * 1e3 / 10 ** (gain_db / 20)
        (sample / "post.log").write_text(
            f"gain_db = {gain_db}\noffset_uv = {offset}\nout_dc_mv = {value}\nripple_mvpp = 12.5\n")
    return folder


def record(folder, output):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "offset_record.py"), str(folder),
                           "--command", "test", "--output", str(output)], capture_output=True, text=True)


def test_signed_offsets_and_spread(tmp_path):
    print("checking signed offsets, mean and standard deviation of a known set")
    run = make_run(tmp_path / "run", [1.0, -1.0, 3.5, -3.5])
    samples = offset_record.collect(run, "tt")
    assert samples[2]["signed_offset_uv"] == pytest.approx(-10.0)
    figures = offset_record.summary(samples)
    assert figures["mean_uv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sigma_uv"] == pytest.approx(29.7209, rel=1e-4)
    assert figures["beyond_limit"] == [3, 4]


def test_worst_in_both_orders(tmp_path):
    print("checking that the worst sample is the largest magnitude, whichever comes first")
    first = offset_record.summary(offset_record.collect(make_run(tmp_path / "a", [-2.0, 1.5]), "tt"))
    second = offset_record.summary(offset_record.collect(make_run(tmp_path / "b", [1.5, -2.0]), "tt"))
    assert (first["worst_sample"], first["worst_uv"]) == (1, pytest.approx(-20.0))
    assert (second["worst_sample"], second["worst_uv"]) == (2, pytest.approx(-20.0))


def test_gain_scales_offset(tmp_path):
    print("checking that 6 dB less gain doubles the input-referred offset")
    samples = offset_record.collect(make_run(tmp_path / "run", [1.0], gain_db=40 - 20 * 0.30103), "tt")
    assert samples[1]["signed_offset_uv"] == pytest.approx(20.0, rel=1e-4)


def test_written_record(tmp_path):
    print("checking the written record")
    output = tmp_path / "offset.csv"
    result = record(make_run(tmp_path / "run", [0.5, -0.2]), output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[2] == "sample,signed_offset_uv,offset_uv,out_dc_mv,gain_db,ripple_mvpp"
    assert lines[3].startswith("1,5.000,")


def test_missing_sample_fails(tmp_path):
    print("checking that a gap in the samples fails")
    run = make_run(tmp_path / "run", [1.0, 2.0, 3.0])
    (run / "spec" / "chop" / "tt_sample_2" / "post.log").unlink()
    result = record(run, tmp_path / "offset.csv")
    assert result.returncode != 0
    assert not (tmp_path / "offset.csv").exists()


def test_garbled_log_fails(tmp_path):
    print("checking that a log without the figures fails")
    run = make_run(tmp_path / "run", [1.0])
    (run / "spec" / "chop" / "tt_sample_1" / "post.log").write_text("gain_db = forty\n")
    assert record(run, tmp_path / "offset.csv").returncode != 0


def test_empty_run_fails(tmp_path):
    print("checking that a run with no samples fails")
    assert record(tmp_path, tmp_path / "offset.csv").returncode != 0
