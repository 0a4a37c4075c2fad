#!/usr/bin/env python3
"""Extracted coupling of every net of the core onto every chopper clock"""

import argparse
import re
import sys
from pathlib import Path

# Each clock and the clock that moves the other way at the same make edge
CLOCK_PHASES = (("PH1", "PH2"), ("PH1B", "PH2B"), ("PHF1", "PHF2"), ("PHF1B", "PHF2B"),
                ("PHO1", "PHO2"), ("PHO1B", "PHO2B"))
CLOCKS = tuple(clock for pair in CLOCK_PHASES for clock in pair)
SUMMING_PAIR = ("SP", "SN")
SUPPLIES = ("VDD", "VSS")
BUDGET_FF = 0.03
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


class CouplingError(Exception):
    pass


def femtofarads(text):
    """Read a SPICE capacitor value as fF."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)(?:[fF])?", text.strip())
    if not match:
        raise ValueError(text)
    number, prefix = match.groups()
    if prefix:
        return float(number) * UNITS[prefix.lower()]
    return float(number) * 1e15


def read_netlist(path):
    """Return (nets, couplings in fF keyed by frozenset of two nets) of a flat extracted netlist."""
    if not path.is_file():
        raise CouplingError(f"no extracted netlist {path}")
    couplings = {}
    nets = set()
    found_subckt = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            found_subckt = True
            nets.update(words[2:])
            continue
        if head.startswith("."):
            continue
        if head.startswith("C"):
            if len(words) < 4:
                raise CouplingError(f"{path}:{number}: capacitor with too few fields")
            try:
                value = femtofarads(words[3])
            except ValueError:
                raise CouplingError(f"{path}:{number}: unreadable capacitor value {words[3]}")
            nets.update(words[1:3])
            key = frozenset(words[1:3])
            couplings[key] = couplings.get(key, 0.0) + value
        elif head.startswith("X"):
            nets.update(word for word in words[1:] if "=" not in word)
    if not found_subckt:
        raise CouplingError(f"{path} holds no subcircuit")
    missing = [clock for clock in CLOCKS if clock not in nets]
    if missing:
        raise CouplingError(f"{path} lacks the clock nets {' '.join(missing)}")
    return nets, couplings


def partner(net, nets):
    """Return the opposite side of a P or A side (SN for SP, OUT_N for OUT_P, LB for LA), the
    name of the P or A side for an N or B side, or None for a lone net."""
    for this, other in (("P", "N"), ("p", "n"), ("A", "B"), ("a", "b")):
        if net.endswith(this) and net[:-1] + other in nets:
            return net[:-1] + other
        if net.endswith(other) and net[:-1] + this in nets:
            return net[:-1] + this
    return None


def first_side(net):
    return net[-1] in "PpAa"


def unmatched(nets, couplings):
    """Yield (net, reference, clock, fF on net, fF on reference, difference) for every net.

    A net with an opposite side is compared with it on the same clock; any other net is compared
    with itself on the clock that moves the other way at the same edge.
    """
    def coupling(first, second):
        return couplings.get(frozenset((first, second)), 0.0)

    for net in sorted(nets):
        if net in CLOCKS:
            continue
        other = partner(net, nets)
        if other is not None:
            if not first_side(net):
                continue
            for clock in CLOCKS:
                on_net, on_other = coupling(clock, net), coupling(clock, other)
                yield net, other, clock, on_net, on_other, on_net - on_other
        else:
            for clock, opposite in CLOCK_PHASES:
                on_clock, on_opposite = coupling(clock, net), coupling(opposite, net)
                yield net, net, f"{clock}/{opposite}", on_clock, on_opposite, on_clock - on_opposite


def worst(entries):
    return max(entries, key=lambda entry: abs(entry[5]), default=None)


def report(path, output):
    nets, couplings = read_netlist(path)
    print(f"reading {path}: {len(nets)} nets, {len(couplings)} coupled pairs", file=sys.stderr)
    lines = [f"# extracted netlist {path}", "# coupling of every net onto every clock, fF"]
    lines.append(f"{'net':24s} " + " ".join(f"{clock:>8s}" for clock in CLOCKS))
    for net in sorted(nets):
        if net in CLOCKS:
            continue
        values = [couplings.get(frozenset((clock, net)), 0.0) for clock in CLOCKS]
        lines.append(f"{net:24s} " + " ".join(f"{value:8.5f}" for value in values))

    entries = list(unmatched(nets, couplings))
    lines.append("")
    lines.append("# unmatched coupling: a side against its opposite on one clock, or a lone net on a")
    lines.append("# clock against the clock that moves the other way at the same edge, fF")
    lines.append(f"{'net':24s} {'against':24s} {'clock':12s} {'net fF':>9s} {'against fF':>10s} {'difference':>10s}")
    for entry in sorted(entries, key=lambda entry: -abs(entry[5])):
        if entry[3] == 0.0 and entry[4] == 0.0:
            continue
        lines.append(f"{entry[0]:24s} {entry[1]:24s} {entry[2]:12s} {entry[3]:9.5f} {entry[4]:10.5f} {entry[5]:10.5f}")

    summing = worst([entry for entry in entries if (entry[0], entry[1]) == SUMMING_PAIR])
    if summing is None:
        raise CouplingError(f"{path} has no {SUMMING_PAIR[0]} and {SUMMING_PAIR[1]} pair")
    others = worst([entry for entry in entries
                    if (entry[0], entry[1]) != SUMMING_PAIR and entry[0] not in SUPPLIES])
    lines.append("")
    lines.append(f"largest unmatched coupling onto {SUMMING_PAIR[0]}/{SUMMING_PAIR[1]} = {summing[5]:.5f} fF "
                 f"({summing[2]}, budget {BUDGET_FF} fF)")
    if others is not None:
        lines.append(f"largest unmatched coupling onto another signal or bias net = {others[5]:.5f} fF "
                     f"({others[0]} against {others[1]}, {others[2]})")
    text = "\n".join(lines) + "\n"
    if output:
        output.write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat extracted netlist of the core")
    parser.add_argument("--output", type=Path, help="record to write")
    arguments = parser.parse_args()
    try:
        text = report(arguments.netlist, arguments.output)
    except CouplingError as error:
        print(f"clock_coupling: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
