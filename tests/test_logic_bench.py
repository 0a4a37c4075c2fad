# Logic bench script tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("bash", "dirname", "mkdir", "rm", "tee", "sed", "grep", "tail")

IDEAL_MODEL = """\
module frontend_model (
    input  logic clk,
    input  logic p1n, p2, po1n, settlen, presetn,
    input  real  vin,
    output real  vout
);
    real gain = 100.0;
    always @(posedge clk or negedge clk)
        vout = (settlen ? gain * vin : 0.0) + (po1n ? -1.0e-3 : 1.0e-3);
endmodule
"""


def make_tree(folder, bench=None, model=None):
    for part in ("rtl", "model", "scripts", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)
    if bench is not None:
        (folder / "rtl/tb/phase_gen_tb.sv").write_text(bench)
    if model is not None:
        (folder / "model/frontend_model.sv").write_text(model)
    return folder


def run_bench(tree, *plusargs, path=None):
    print(f"running the logic bench in {tree}")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run(["bash", "scripts/logic_bench.sh", *plusargs], cwd=tree,
                          capture_output=True, text=True, env=environment)


def failures(result):
    assert result.returncode == 0, result.stderr[-2000:]
    match = re.fullmatch(r"failures = (\d+)\n", result.stdout)
    assert match, result.stdout
    return int(match[1])


def tiny_bench(body):
    return f"module phase_gen_tb;\n    initial begin\n{body}\n    end\nendmodule\n"


def test_product_passes(tmp_path):
    print("checking that the phase generator passes with the project's model")
    assert failures(run_bench(make_tree(tmp_path))) == 0


def test_short_gap_is_caught(tmp_path):
    print("checking that a gap one clock short fails the bench")
    tree = make_tree(tmp_path)
    with open(tree / "tests/faults/phase_gen_gap_short.patch") as patch:
        subprocess.run(["patch", "-p1"], cwd=tree, stdin=patch, check=True, capture_output=True)
    result = run_bench(tree)
    assert failures(result) > 0
    assert "FAIL first gap: expected 1 clocks with both phases low, seen 0" in result.stderr


@pytest.mark.parametrize("gain,passes", [(100.0, True), (50.0, False), (200.0, False)])
def test_gain_known_answer(tmp_path, gain, passes):
    print(f"checking the measured gain of an ideal model with a gain of {gain}")
    result = run_bench(make_tree(tmp_path, model=IDEAL_MODEL.replace("100.0", repr(gain))))
    measured = float(re.search(r"model gain: (-?[\d.]+) dB", result.stderr)[1])
    assert measured == pytest.approx(20.0 * math.log10(gain), abs=0.01)
    assert (failures(result) == 0) == passes


@pytest.mark.parametrize("body,message", [
    ('        $display("done");\n        $finish;', "found 0"),
    ('        $display("failures = many");\n        $finish;', "garbled line"),
    ('        $display("failures = 0");\n        $display("failures = 0");\n        $finish;', "found 2"),
    ('        $fatal(1, "stopped");', "simulation exited with status"),
], ids=["missing", "garbled", "twice", "crash"])
def test_bad_run_fails(tmp_path, body, message):
    print(f"checking that a bench ending with {body.split(';')[0].strip()} fails the script")
    result = run_bench(make_tree(tmp_path, bench=tiny_bench(body)))
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures" not in result.stdout


def test_build_error_fails(tmp_path):
    print("checking that a bench that does not compile fails the script")
    result = run_bench(make_tree(tmp_path, bench="module phase_gen_tb;\n    initial begin\nendmodule\n"))
    assert result.returncode != 0
    assert "build failed" in result.stderr


def test_missing_model_fails(tmp_path):
    print("checking that a missing model fails the script")
    tree = make_tree(tmp_path)
    (tree / "model/frontend_model.sv").unlink()
    result = run_bench(tree)
    assert result.returncode != 0
    assert "missing model/frontend_model.sv" in result.stderr


def test_missing_verilator_fails(tmp_path):
    print("checking that a missing Verilator fails the script")
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in TOOLS:
        (tools / tool).symlink_to(shutil.which(tool))
    result = run_bench(make_tree(tmp_path / "tree"), path=tools)
    assert result.returncode != 0
    assert "verilator not found" in result.stderr
