# CMRR record merge tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "scripts" / "cmrr_run.py"
READ = ROOT / "scripts" / "cmrr_record.py"
TT_RECORD = ("# written by scripts/cmrr_run.py (earlier): make cmrr, 3 mismatch samples a corner\n"
             "corner,run,status,cmrr_db,gain_db,cm_gain_db\n"
             "tt,tt_sample_1,ok,106.5,39.89,-66.63\n"
             "tt,tt_sample_2,ok,100,39.91,-60.12\n")

# Stand-in for signoff sim: one post.log a sample, CMRR 95 dB at slow_cold and 92 dB elsewhere
FAKE_SIGNOFF = """#!/usr/bin/env python3
import sys
from pathlib import Path
args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
corner = args[args.index("--corner") + 1]
samples = int(args[args.index("--samples") + 1])
cmrr = 95.0 if corner == "slow_cold" else 92.0
for sample in range(1, samples + 1):
    folder = out / "spec" / "cmrr_sim" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"cmrr_db = {cmrr + sample}\\ngain_db = 39.9\\ncm_gain_db = {39.9 - cmrr - sample}\\n")
print(f"cmrr_sim {corner}: {samples} samples")
"""


def run(tmp_path, record, corners):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    command = [sys.executable, str(RUN), "--config", "signoff/frontend.toml", "--corners", *corners,
               "--samples", "2", "--out", str(tmp_path / "runs"), "--record", str(record)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=tmp_path)


def data_rows(record):
    lines = [line for line in record.read_text().splitlines() if not line.startswith("#")]
    return [line.split(",") for line in lines[1:]]


def test_new_corners_keep_tt_rows(tmp_path):
    print("checking that recording slow_cold and fast_hot keeps the tt rows")
    record = tmp_path / "cmrr.csv"
    record.write_text(TT_RECORD)
    result = run(tmp_path, record, ["slow_cold", "fast_hot"])
    assert result.returncode == 0, result.stderr
    rows = data_rows(record)
    assert [row[0] for row in rows] == ["tt", "tt", "slow_cold", "slow_cold", "fast_hot", "fast_hot"]
    assert rows[1] == ["tt", "tt_sample_2", "ok", "100", "39.91", "-60.12"]
    assert [row[3] for row in rows[2:]] == ["96", "97", "93", "94"]
    worst = subprocess.run([sys.executable, str(READ), str(record)], capture_output=True, text=True)
    assert worst.returncode == 0, worst.stderr
    assert worst.stdout.strip() == "cmrr_db = 93"


def test_rerun_corner_replaces_its_rows(tmp_path):
    print("checking that a corner run again replaces its earlier rows")
    record = tmp_path / "cmrr.csv"
    record.write_text(TT_RECORD)
    result = run(tmp_path, record, ["tt"])
    assert result.returncode == 0, result.stderr
    rows = data_rows(record)
    assert [row[3] for row in rows] == ["93", "94"]
    assert "kept from the earlier record" not in record.read_text()


def test_garbled_record_fails(tmp_path):
    print("checking that an earlier record with another header fails and is left alone")
    record = tmp_path / "cmrr.csv"
    garbled = TT_RECORD.replace("corner,run,status", "corner;run;status")
    record.write_text(garbled)
    result = run(tmp_path, record, ["fast_hot"])
    assert result.returncode != 0
    assert "not a cmrr record" in result.stderr
    assert record.read_text() == garbled
