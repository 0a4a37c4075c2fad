# Clock coupling report tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clock_coupling  # noqa: E402

PORTS = "SP SN YP YN CMC VDD VSS " + " ".join(clock_coupling.CLOCKS)


def netlist(path, lines):
    path.write_text(f".subckt core {PORTS}\n" + "\n".join(lines) + "\n.ends\n")
    return path


def entries_of(path):
    nets, couplings = clock_coupling.read_netlist(path)
    return {(entry[0], entry[1], entry[2]): entry[3:] for entry in clock_coupling.unmatched(nets, couplings)}


def test_sides_add_and_keep_sign(tmp_path):
    print("checking that parallel capacitors add and SP-SN keeps its sign")
    path = netlist(tmp_path / "core.spice",
                   ["C0 SP PH1 0.1f", "C1 PH1 SP 5e-17", "C2 SN PH1 2e-16", "C3 SN PHO2 100a"])
    table = entries_of(path)
    assert table[("SP", "SN", "PH1")] == pytest.approx((0.15, 0.2, -0.05))
    assert table[("SP", "SN", "PHO2")] == pytest.approx((0.0, 0.1, -0.1))
    assert table[("SP", "SN", "PH2B")] == pytest.approx((0.0, 0.0, 0.0))


def test_lone_net_against_opposite_phase(tmp_path):
    print("checking that a lone net is compared across the two phases of a clock")
    path = netlist(tmp_path / "core.spice", ["C0 CMC PHO1B 4.35a", "C1 PHO2B CMC 123.6a"])
    table = entries_of(path)
    assert table[("CMC", "CMC", "PHO1B/PHO2B")] == pytest.approx((0.00435, 0.1236, -0.11925))


def test_worst_picks_magnitude_in_both_orders(tmp_path):
    print("checking that the largest unmatched coupling is found whichever side is larger")
    for first, second in (("SP", "SN"), ("SN", "SP")):
        path = netlist(tmp_path / f"core_{first}.spice",
                       [f"C0 {first} PHF1 0.3f", f"C1 {second} PHF1 0.1f", "C2 SP PH1 0.05f"])
        text = clock_coupling.report(path, None)
        summary = [line for line in text.splitlines() if line.startswith("largest unmatched coupling onto SP/SN")]
        sign = 1 if first == "SP" else -1
        assert summary == [f"largest unmatched coupling onto SP/SN = {sign * 0.2:.5f} fF (PHF1, budget 0.03 fF)"]


def test_record_lists_every_net(tmp_path):
    print("checking that every net appears in the record, coupled or not")
    path = netlist(tmp_path / "core.spice", ["C0 SP PH1 0.1f", "C1 YP VSS 1f"])
    output = tmp_path / "record.txt"
    clock_coupling.report(path, output)
    names = {line.split()[0] for line in output.read_text().splitlines()[3:] if line and not line.startswith("#")}
    assert {"SP", "SN", "YP", "YN", "CMC", "VDD", "VSS"} <= names


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing netlist fails")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "clock_coupling.py"), str(tmp_path / "core.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_garbled_value_fails(tmp_path):
    print("checking that an unreadable capacitor value fails")
    path = netlist(tmp_path / "core.spice", ["C0 SP PH1 lots"])
    with pytest.raises(clock_coupling.CouplingError):
        clock_coupling.read_netlist(path)


def test_missing_clock_fails(tmp_path):
    print("checking that a netlist without the chopper clocks fails")
    path = tmp_path / "core.spice"
    path.write_text(".subckt core SP SN PH1 VDD VSS\nC0 SP PH1 1f\n.ends\n")
    with pytest.raises(clock_coupling.CouplingError, match="lacks the clock nets"):
        clock_coupling.read_netlist(path)
