# Reset test script tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "phase_gen.sv"

OUTPUTS_RESET_BY_CLOCK = (
    "    always_ff @(posedge clk or negedge run) begin\n        if (!run) begin\n            p1n",
    "    always_ff @(posedge clk) begin\n        if (!run) begin\n            p1n",
)
SETTLE_NOT_RESET = ("            settlen <= 1'b0;\n", "")
NEVER_RELEASED = ("else      sync <= {sync[0], 1'b1};", "else      sync <= sync;")


def project(folder, change=None, design=True):
    for name in ("scripts/reset_bench.sh", "rtl/tb/phase_gen_reset_tb.sv"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if design:
        text = DESIGN.read_text()
        if change:
            assert change[0] in text
            text = text.replace(*change)
        (folder / "rtl" / "phase_gen.sv").write_text(text)
    return folder


def run(folder):
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run(["bash", str(folder / "scripts" / "reset_bench.sh")], capture_output=True,
                          text=True, env=environment, cwd=folder)


def unknowns(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("unknowns = "), result.stdout
    return int(lines[0].split(" = ")[1])


def test_design_has_no_unknown_output(tmp_path):
    print("checking that the phase generator leaves no output unknown")
    assert unknowns(run(project(tmp_path))) == 0


def test_outputs_reset_by_clock_are_counted(tmp_path):
    print("checking that outputs cleared only at a clock edge count once a case before the first edge")
    assert unknowns(run(project(tmp_path, OUTPUTS_RESET_BY_CLOCK))) == 15


def test_settle_without_reset_is_counted(tmp_path):
    print("checking that SETTLE without a reset stays unknown through the run")
    assert unknowns(run(project(tmp_path, SETTLE_NOT_RESET))) > 1000


def test_design_that_never_starts_fails(tmp_path):
    print("checking that a generator that never leaves reset fails")
    result = run(project(tmp_path, NEVER_RELEASED))
    assert result.returncode != 0
    assert "unknowns" not in result.stdout
    assert "never ran its start-up sequence" in result.stderr


@pytest.mark.parametrize("design", [False, True])
def test_missing_or_garbled_design_fails(tmp_path, design):
    print("checking that a missing or garbled design fails to compile")
    folder = project(tmp_path, ("endmodule", "") if design else None, design=design)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compilation failed" in result.stderr
