#!/usr/bin/env python3
# Chopped noise estimate from held-phase .noise

import argparse
import math
import os
import re
import sys

import numpy as np

DOMAINS = ("baseband", "modulated")
CHOP_HZ = 20000.0
HARMONICS = 19
BAND_HZ = (0.5, 1000.0)
BAND_POINTS = 801
TOP = 10
AGREEMENT = 0.01

# ngspice generator names that follow a device's own column
GENERATOR_SUFFIXES = (
    ".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
    ".rd", ".rg", ".rs", "_1overf", "_thermal", ".ibd", ".ibs", ".rb", ".rc", ".re", ".ic",
    ".ib", ".flicker", ".thermal",
)


class FoldError(Exception):
    pass


def read_domain_map(path):
    """Return [Rule] in file order."""
    if not os.path.isfile(path):
        raise FoldError(f"domain map {path} does not exist")
    rules = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            rules.append(Rule.parse(text, f"{path}:{number}"))
    if not rules:
        raise FoldError(f"domain map {path} has no rules")
    return rules


class Rule:
    """A domain for the devices of some cells, optionally only those whose gate is on some nets."""

    KEYS = ("cell", "gate")

    def __init__(self, domain, conditions, text, where):
        self.domain = domain
        self.conditions = conditions
        self.text = text
        self.where = where
        self.matched = []

    @classmethod
    def parse(cls, text, where):
        fields = text.split()
        usage = f"{where}: expected 'baseband|modulated cell=CELL[,CELL...] [gate=NET[,NET...]]', got {text!r}"
        if len(fields) < 2 or fields[0] not in DOMAINS:
            raise FoldError(usage)
        conditions = {}
        for field in fields[1:]:
            key, _, values = field.partition("=")
            names = [name for name in values.lower().split(",") if name]
            if key not in cls.KEYS or not names or key in conditions:
                raise FoldError(usage)
            conditions[key] = set(names)
        if "cell" not in conditions:
            raise FoldError(usage)
        return cls(fields[0], conditions, " ".join(fields), where)

    def holds(self, place):
        if place.cell not in self.conditions["cell"]:
            return False
        if "gate" in self.conditions:
            return place.gate is not None and place.gate in self.conditions["gate"]
        return True


class Place:
    """Where a noise source sits: its innermost cell of the netlist and, for a MOS, its gate net there."""

    def __init__(self, cell, gate):
        self.cell = cell
        self.gate = gate


class Netlist:
    """Subcircuits and top-level elements of a deck, with the project's own includes."""

    def __init__(self, path):
        self.top = {}
        self.cells = {}
        self.path = path
        self.read(path, [], title=True)

    @staticmethod
    def kit_file(path):
        """Model files of the PDK, whose subcircuits stay leaf devices."""
        root = os.environ.get("PDK_ROOT")
        real = os.path.realpath(path)
        if root and os.path.commonpath([real, os.path.realpath(root)]) == os.path.realpath(root):
            return True
        return "libs.tech" in real.split(os.sep)

    @staticmethod
    def logical_lines(path, title):
        with open(path, errors="replace") as handle:
            raw = handle.read().splitlines()
        if title:
            raw = raw[1:]
        lines = []
        for line in raw:
            line = re.split(r"\s[$;](?=\s|$)", line, maxsplit=1)[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
        return lines

    def read(self, path, stack, title=False):
        if not os.path.isfile(path):
            raise FoldError(f"netlist {path} does not exist")
        if path in stack:
            raise FoldError(f"netlist {path} includes itself")
        scope = self.top
        name = None
        control = False
        for line in self.logical_lines(path, title):
            word = line.split()[0].lower()
            if control:
                control = word != ".endc"
                continue
            if word == ".control":
                control = True
            elif word in (".include", ".inc"):
                target = line.split(None, 1)[1].strip().strip("'\"")
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                if not self.kit_file(target):
                    self.read(target, stack + [path])
            elif word == ".subckt":
                fields = line.lower().split()
                if len(fields) < 2 or name is not None:
                    raise FoldError(f"{path}: unreadable or nested .subckt line {line!r}")
                name = fields[1]
                scope = self.cells.setdefault(name, {})
            elif word == ".ends":
                scope = self.top
                name = None
            elif word == ".end":
                break
            elif not word.startswith("."):
                # braces and spaced equals would split into stray tokens
                text = re.sub(r"\{[^{}]*\}", "{}", line.lower())
                text = re.sub(r"\s*=\s*", "=", text)
                fields = text.split()
                scope[fields[0]] = fields
        if name is not None:
            raise FoldError(f"{path}: .subckt {name} has no .ends")

    @staticmethod
    def instance(fields):
        """Nodes and subcircuit name of an X line."""
        words = []
        for field in fields[1:]:
            if field == "params:":
                break
            if "=" not in field:
                words.append(field)
        if not words:
            raise FoldError(f"instance {fields[0]} names no subcircuit")
        return words[:-1], words[-1]

    def place(self, device):
        """Cell and gate net of a noise source named as ngspice names it (m.xdut.xfirst.x4.mname)."""
        kind, *path = device.split(".")
        if not kind or not path:
            raise FoldError(f"{device}: not a device path")
        scope, cell = self.top, "top"
        for depth, part in enumerate(path):
            fields = scope.get(part)
            if fields is None:
                raise FoldError(f"{device}: no element {part} in {cell}")
            if part.startswith("x"):
                nodes, subcircuit = self.instance(fields)
                if subcircuit in self.cells:
                    scope, cell = self.cells[subcircuit], subcircuit
                    continue
                # a kit subcircuit is the device itself
                gate = nodes[1] if kind == "m" and len(nodes) >= 4 else None
                return Place(cell, gate)
            if depth != len(path) - 1:
                raise FoldError(f"{device}: {part} in {cell} is not a subcircuit")
            gate = fields[2] if kind == "m" and part.startswith("m") and len(fields) >= 5 else None
            return Place(cell, gate)
        raise FoldError(f"{device}: names the cell {cell}, not a device")


def read_table(path):
    """Read an ngspice wrdata table with vector names; return (names, rows)."""
    if not os.path.isfile(path):
        raise FoldError(f"noise table {path} does not exist")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split():
        raise FoldError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "frequency":
        raise FoldError(
            f"{path}: first column is {names[0]!r}, not 'frequency' "
            "(write it with wrdata after 'set wr_vecnames' and 'set wr_singlescale')"
        )
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise FoldError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FoldError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FoldError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise FoldError(f"{path}: fewer than two frequency points")
    return names, np.array(rows)


def device_columns(names):
    """Return {device name: column index} for the per-device output densities."""
    candidates = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise") or name.startswith(("onoise_spectrum", "onoise_total")):
            continue
        candidates[name] = index
    devices = {}
    for name, index in candidates.items():
        if any(name.endswith(suffix) and name[: -len(suffix)] in candidates for suffix in GENERATOR_SUFFIXES):
            continue
        device = name[len("onoise"):].lstrip("._")
        if not device:
            raise FoldError(f"column {name!r} names no device")
        devices[device] = index
    return devices


class Phase:
    """Input-referred density of every device in one held phase."""

    def __init__(self, label, path):
        self.label = label
        self.path = path
        names, data = read_table(path)
        frequency = data[:, 0]

        # drop the scale column that wr_singlescale repeats
        for index, name in enumerate(names[1:], 1):
            if name == "frequency" and not np.allclose(data[:, index], frequency, rtol=1e-6):
                raise FoldError(f"{path}: the two frequency columns differ")

        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise FoldError(f"{path}: frequencies must be positive and increasing")
        if "gain" not in names:
            raise FoldError(f"{path}: no 'gain' column (|G(f)| from input to output)")
        gain = data[:, names.index("gain")]
        if np.any(gain <= 0):
            raise FoldError(f"{path}: gain must be positive at every frequency")

        self.devices = device_columns(names)
        if not self.devices:
            raise FoldError(f"{path}: no per-device onoise columns (run noise with a summary count)")
        densities = {device: data[:, index] for device, index in self.devices.items()}
        for device, density in densities.items():
            if np.any(density < 0):
                raise FoldError(f"{path}: negative density for {device}")

        # check the devices against the total and the gain against the input noise
        if "onoise_spectrum" in names:
            total = data[:, names.index("onoise_spectrum")]
            summed = np.sqrt(sum(density**2 for density in densities.values()))
            scale = max(total.max(), 1e-30)
            if np.any(np.abs(summed - total) > AGREEMENT * np.maximum(total, 1e-6 * scale)):
                raise FoldError(f"{path}: device columns do not add up to onoise_spectrum")
        if "onoise_spectrum" in names and "inoise_spectrum" in names:
            output_total = data[:, names.index("onoise_spectrum")]
            input_total = data[:, names.index("inoise_spectrum")]
            valid = input_total > 0
            if np.any(np.abs(output_total[valid] / input_total[valid] - gain[valid]) > AGREEMENT * gain[valid]):
                raise FoldError(f"{path}: gain column disagrees with onoise_spectrum/inoise_spectrum")

        # keep log densities, floored so that a silent device interpolates to nearly zero
        self.frequency = frequency
        self.log_frequency = np.log(frequency)
        self.log_density = {}
        for device, density in densities.items():
            power = (density / gain) ** 2
            self.log_density[device] = np.log(power + power.max() * 1e-30) if power.max() > 0 else None

    def covers(self, low, high):
        return self.frequency[0] <= low * (1 + 1e-9) and self.frequency[-1] >= high * (1 - 1e-9)

    def density_at(self, device, frequency):
        """Input-referred density in V^2/Hz, interpolated on log scales."""
        if self.log_density[device] is None:
            return np.zeros_like(frequency)
        return np.exp(np.interp(np.log(frequency), self.log_frequency, self.log_density[device]))


def classify(devices, rules, netlist):
    """Return {device: domain}, the first rule that holds for each; every device and rule must be used."""
    domains = {}
    problems = []
    for device in sorted(devices):
        try:
            place = netlist.place(device)
        except FoldError as error:
            problems.append(f"cannot place {error}")
            continue
        for rule in rules:
            if rule.holds(place):
                domains[device] = rule.domain
                rule.matched.append(device)
                break
        else:
            gate = f", gate {place.gate}" if place.gate else ""
            problems.append(f"no domain for {device} (cell {place.cell}{gate})")
    for rule in rules:
        if not rule.matched:
            problems.append(f"{rule.where}: rule '{rule.text}' matches no device of {netlist.path}")
    if problems:
        raise FoldError("; ".join(problems))
    return domains


def harmonic_weights(harmonics):
    """Odd harmonics k and their power weights (2/(pi k))^2."""
    orders = np.arange(1, harmonics + 1, 2)
    return orders, (2 / (np.pi * orders)) ** 2


def folded_density(phase, device, domain, band, chop_hz, harmonics):
    if domain == "baseband":
        return phase.density_at(device, band)
    total = np.zeros_like(band)
    for order, weight in zip(*harmonic_weights(harmonics)):
        shift = order * chop_hz
        total += weight * (phase.density_at(device, np.abs(band - shift)) + phase.density_at(device, band + shift))
    return total


def integrate(band, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(band)))


def fold(phases, rules, netlist, chop_hz=CHOP_HZ, harmonics=HARMONICS, band_hz=BAND_HZ):
    """Return {device: (domain, integrated V^2)} averaged over the phases."""
    if harmonics < 1 or harmonics % 2 == 0:
        raise FoldError("the harmonic count must be odd and positive")
    low, high = band_hz
    if not 0 < low < high < chop_hz:
        raise FoldError("the band must lie between 0 and the chopping frequency")

    # require the same devices in every phase
    reference = set(phases[0].devices)
    for phase in phases[1:]:
        if set(phase.devices) != reference:
            missing = sorted(reference.symmetric_difference(phase.devices))
            raise FoldError(f"{phase.path}: device columns differ from {phases[0].path}: {', '.join(missing)}")
    domains = classify(reference, rules, netlist)

    # check the grid reaches every frequency that the folding reads
    for phase in phases:
        if "baseband" in domains.values() and not phase.covers(low, high):
            raise FoldError(f"{phase.path}: grid {phase.frequency[0]:g} to {phase.frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
        if "modulated" in domains.values() and not phase.covers(chop_hz - high, harmonics * chop_hz + high):
            raise FoldError(
                f"{phase.path}: grid {phase.frequency[0]:g} to {phase.frequency[-1]:g} Hz does not cover "
                f"{chop_hz - high:g} to {harmonics * chop_hz + high:g} Hz for {harmonics} harmonics"
            )

    band = np.geomspace(low, high, BAND_POINTS)
    results = {}
    for device, domain in domains.items():
        density = sum(folded_density(phase, device, domain, band, chop_hz, harmonics) for phase in phases) / len(phases)
        results[device] = (domain, integrate(band, density))
    return results


def report(results, harmonics, top=TOP):
    total = sum(power for _, power in results.values())
    # both sidebands of every odd harmonic, against the infinite sum
    kept = 2 * float(np.sum(harmonic_weights(harmonics)[1]))
    print(f"estimate from held-phase .noise, modulated sources folded with odd harmonics up to k = {harmonics}")
    print(f"the truncation keeps {100 * kept:.1f}% of a white modulated source")
    for domain in DOMAINS:
        power = sum(power for name, power in results.values() if name == domain)
        count = sum(1 for name, _ in results.values() if name == domain)
        print(f"irn_{domain}_uvrms = {math.sqrt(power) * 1e6:.4g}")
        print(f"  {count} devices, {100 * power / total if total else 0:.1f}% of the power")
    print("top contributors:")
    ranked = sorted(results.items(), key=lambda item: item[1][1], reverse=True)
    for device, (domain, power) in ranked[:top]:
        share = 100 * power / total if total else 0
        print(f"  {math.sqrt(power) * 1e6:10.4g} uVrms  {share:5.1f}%  {domain:9s}  {device}")
    print(f"irn_uvrms = {math.sqrt(total) * 1e6:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold held-phase .noise tables into a chopped input-referred noise estimate.")
    signoff_dir = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--phase1", default=os.path.join(signoff_dir, "noise_phase1.txt"))
    parser.add_argument("--phase2", default=os.path.join(signoff_dir, "noise_phase2.txt"))
    parser.add_argument("--netlist", help="deck that made the tables, with its includes (default: run.sp beside phase 1)")
    parser.add_argument("--domains", required=True,
                        help="domain map: one 'baseband|modulated cell=CELL,... [gate=NET,...]' a line, first rule that holds wins")
    parser.add_argument("--chop-hz", type=float, default=CHOP_HZ)
    parser.add_argument("--harmonics", type=int, default=HARMONICS)
    parser.add_argument("--band", type=float, nargs=2, default=BAND_HZ, metavar=("LOW_HZ", "HIGH_HZ"))
    parser.add_argument("--top", type=int, default=TOP)
    arguments = parser.parse_args(argv)
    netlist_path = arguments.netlist or os.path.join(os.path.dirname(arguments.phase1), "run.sp")

    try:
        rules = read_domain_map(arguments.domains)
        print(f"reading the netlist from {netlist_path}")
        netlist = Netlist(netlist_path)
        phases = []
        for label, path in (("phase 1", arguments.phase1), ("phase 2", arguments.phase2)):
            print(f"reading {label} from {path}")
            phases.append(Phase(label, path))
        print(f"folding {len(phases[0].devices)} devices at {arguments.chop_hz:g} Hz")
        results = fold(phases, rules, netlist, arguments.chop_hz, arguments.harmonics, tuple(arguments.band))
    except FoldError as error:
        print(f"noise_fold: error: {error}", file=sys.stderr)
        return 1
    for rule in rules:
        print(f"  {len(rule.matched):4d} devices by '{rule.text}'")
    report(results, arguments.harmonics, arguments.top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
