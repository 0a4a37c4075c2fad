# Clock coupling report tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clock_coupling  # noqa: E402


def netlist(path, lines):
    path.write_text(".subckt chopper_in IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_sums_and_signs(tmp_path):
    print("checking that parallel capacitors add and the P-N difference keeps its sign")
    path = netlist(tmp_path / "chopper_in.spice",
                   ["Cw0 AP PH1 0.1f", "Cw1 PH1 AP 5e-17", "Cw2 AN PH1 2e-16", "Cw3 AN PH2 1e-16"])
    couplings = clock_coupling.read_couplings(path)
    table = {row[0]: row[3:] for row in clock_coupling.rows("chopper_in", couplings)}
    assert table["PH1"] == pytest.approx((0.15, 0.2, -0.05))
    assert table["PH2"] == pytest.approx((0.0, 0.1, -0.1))
    assert table["PH1B"] == pytest.approx((0.0, 0.0, 0.0))


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing netlist fails")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "clock_coupling.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_garbled_value_fails(tmp_path):
    print("checking that an unreadable capacitor value fails")
    path = netlist(tmp_path / "chopper_in.spice", ["Cw0 AP PH1 lots"])
    with pytest.raises(clock_coupling.CouplingError):
        clock_coupling.read_couplings(path)
