#!/usr/bin/env python3
"""Extracted coupling of every chopper clock onto the P and N signal nodes"""

import argparse
import re
import sys
from pathlib import Path

# block: (clock nets, signal pairs that lead to the summing nodes)
BLOCKS = {
    "chopper_in": (("PH1", "PH1B", "PH2", "PH2B"), (("AP", "AN"),)),
    "chopper_fb": (("PH1", "PH1B", "PH2", "PH2B"), (("YP", "YN"),)),
    "chopper_out": (("PHO1", "PHO2"), (("FP", "FN"), ("CP", "CN"))),
    "first_stage": (("PHO1B", "PHO2B"), (("SP", "SN"), ("kp", "kn"), ("la", "lb"))),
}
BUDGET_FF = 0.03


class CouplingError(Exception):
    pass


def read_couplings(path):
    """Sum the capacitors between each pair of nets of a flat extracted netlist, in fF."""
    if not path.is_file():
        raise CouplingError(f"no extracted netlist {path}")
    couplings = {}
    found_subckt = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            found_subckt = True
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        try:
            value = float(re.sub(r"[fF]$", "e-15", words[3]))
        except ValueError:
            raise CouplingError(f"{path}:{number}: unreadable capacitor value {words[3]}")
        key = frozenset((words[1], words[2]))
        couplings[key] = couplings.get(key, 0.0) + value * 1e15
    if not found_subckt:
        raise CouplingError(f"{path} holds no subcircuit")
    return couplings


def rows(block, couplings):
    clocks, pairs = BLOCKS[block]
    for clock in clocks:
        for positive, negative in pairs:
            on_positive = couplings.get(frozenset((clock, positive)), 0.0)
            on_negative = couplings.get(frozenset((clock, negative)), 0.0)
            yield clock, positive, negative, on_positive, on_negative, on_positive - on_negative


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", type=Path, help="folder of extracted netlists, BLOCK.spice")
    arguments = parser.parse_args()

    print(f"{'block':12s} {'clock':6s} {'pair':8s} {'P fF':>9s} {'N fF':>9s} {'P-N fF':>9s}")
    worst = 0.0
    try:
        for block in BLOCKS:
            couplings = read_couplings(arguments.netlists / f"{block}.spice")
            for clock, positive, negative, on_positive, on_negative, difference in rows(block, couplings):
                worst = max(worst, abs(difference))
                print(f"{block:12s} {clock:6s} {positive + '/' + negative:8s} "
                      f"{on_positive:9.5f} {on_negative:9.5f} {difference:9.5f}")
    except CouplingError as error:
        print(f"clock_coupling: error: {error}", file=sys.stderr)
        return 1
    print(f"largest unmatched coupling = {worst:.5f} fF (budget {BUDGET_FF} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
