# Start-up measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "startup_measure.py"


def table(folder, tau_first, tau_second, start_second=0.5e-3, stop=4e-3):
    time = np.linspace(0, stop, 40001)
    for name, tau, start in (("ramp", tau_first, 0.0), ("enrise", tau_second, start_second)):
        elapsed = np.clip(time - start, 0, None)
        diff = 0.9 + 0.5 * np.exp(-elapsed / tau)
        cm = 0.9 - 0.2 * np.exp(-elapsed / tau)
        np.savetxt(folder / f"startup_{name}.dat", np.column_stack([time, diff, cm]),
                   header="time diff cm", comments="")
    return folder


def run(folder, *scenarios):
    arguments = [a for item in scenarios for a in ("--scenario", item)]
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *arguments], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


@pytest.mark.parametrize("first,second", [(0.2e-3, 0.4e-3), (0.4e-3, 0.2e-3)])
def test_worst_scenario_in_both_orders(tmp_path, first, second):
    print(f"checking the settling time with time constants {first} and {second} s")
    measured = figures(run(table(tmp_path, first, second), "ramp=0", "enrise=0.5e-3"))
    expected_ramp = first * math.log(0.5 / 10e-3) * 1e3
    expected_enrise = second * math.log(0.5 / 10e-3) * 1e3
    assert measured["settle_ramp_ms"] == pytest.approx(expected_ramp, abs=0.06)
    assert measured["settle_enrise_ms"] == pytest.approx(expected_enrise, abs=0.06)
    assert measured["settle_ms"] == pytest.approx(max(expected_ramp, expected_enrise), abs=0.06)


def test_scenario_time_zero_counts(tmp_path):
    print("checking that the settling time counts from the scenario's own start")
    path = table(tmp_path, 0.2e-3, 0.2e-3, start_second=1.5e-3)
    measured = figures(run(path, "ramp=0", "enrise=1.5e-3"))
    assert measured["settle_enrise_ms"] == pytest.approx(measured["settle_ramp_ms"], abs=0.06)


def test_unsettled_run_fails(tmp_path):
    print("checking that a run that has not settled fails")
    result = run(table(tmp_path, 2e-3, 0.2e-3), "ramp=0", "enrise=0.5e-3")
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_missing_scenario_fails(tmp_path):
    print("checking that a missing scenario table fails")
    result = run(table(tmp_path, 0.2e-3, 0.2e-3), "ramp=0", "offset=0")
    assert result.returncode != 0
    assert "startup_offset.dat" in result.stderr


def test_missing_file_fails(tmp_path):
    print("checking that a missing table fails")
    result = run(tmp_path / "absent", "ramp=0")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_extra_scenario_outside_worst(tmp_path):
    print("checking that an extra scenario is reported but not counted in settle_ms")
    folder = table(tmp_path, 0.2e-3, 0.4e-3)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--scenario", "ramp=0",
                             "--extra", "enrise=0.5e-3"], capture_output=True, text=True)
    measured = figures(result)
    assert measured["settle_ms"] == pytest.approx(measured["settle_ramp_ms"])
    assert measured["settle_enrise_ms"] > measured["settle_ms"]
