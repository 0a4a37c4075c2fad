#!/usr/bin/env python3
# Flow figures from the routed reports

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree

# Library flavour expected at each corner
CORNER_FLAVOURS = {"slow": "__ss_", "fast": "__ff_"}
UNCONSTRAINED_NS = 1e6
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def to_count(text, where):
    if not text.isdigit():
        raise ReportError(f"{where}: {text!r} is not a count")
    return int(text)


def read_timing(path):
    timing = {"corner": None, "liberty": [], "rules": None, "worst": {}, "roles": {}, "warnings": []}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "check_setup":
            timing["warnings"].append(line[len("check_setup"):].strip())
        elif key == "corner" and len(words) == 2 and timing["corner"] is None:
            timing["corner"] = words[1]
        elif key == "liberty" and len(words) == 2:
            timing["liberty"].append(words[1])
        elif key == "rules" and len(words) == 2:
            timing["rules"] = words[1]
        elif key == "worst" and len(words) == 3 and words[1] in ("max", "min"):
            timing["worst"][words[1]] = to_float(words[2], where)
        elif key == "role" and len(words) == 4 and words[1] in ("max", "min"):
            timing["roles"][f"{words[1]} {words[2]}"] = to_float(words[3], where)
        else:
            raise ReportError(f"{where}: unread line {line!r}")

    # Check that the report is whole
    corner = timing["corner"]
    if corner not in CORNER_FLAVOURS:
        raise ReportError(f"{path}: no known corner (read {corner!r})")
    if not timing["liberty"]:
        raise ReportError(f"{path}: no liberty line")
    flavour = CORNER_FLAVOURS[corner]
    if not all(flavour in library for library in timing["liberty"]):
        raise ReportError(f"{path}: corner {corner} was timed with {' '.join(timing['liberty'])}")
    if timing["rules"] is None:
        raise ReportError(f"{path}: no extraction rules line")
    for side in ("max", "min"):
        if side not in timing["worst"]:
            raise ReportError(f"{path}: no worst {side} slack")
        if abs(timing["worst"][side]) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: worst {side} slack {timing['worst'][side]} ns means no constrained path")
    if timing["warnings"]:
        raise ReportError(f"{path}: check_setup reports\n  " + "\n  ".join(timing["warnings"]))
    return timing


def count_drc(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ReportError(f"{path}:{number}: unread line {line!r}")
    return count


def read_route_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: no count under {DRC_METRIC}")
    return value


def count_layout_drc(path):
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}")
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a finished KLayout report database")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        count += to_count(multiplicity, f"{path}: item multiplicity")
    return count


def read_layout(path):
    counts = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] in ("antenna_nets", "unrouted_nets") and words[0] not in counts:
            counts[words[0]] = to_count(words[1], f"{path}:{number}")
        else:
            raise ReportError(f"{path}:{number}: unread line {line!r}")
    for name in ("antenna_nets", "unrouted_nets"):
        if name not in counts:
            raise ReportError(f"{path}: no {name} line")
    return counts


def read_magic_drc(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} lines, not one 'magic_drc_errors N'")
    words = lines[0].split()
    if len(words) != 2 or words[0] != "magic_drc_errors":
        raise ReportError(f"{path}:1: unread line {lines[0]!r}")
    return to_count(words[1], f"{path}:1")


def figures(timing_paths, drc_path, metrics_path, layout_drc_path, layout_path, magic_drc_path):
    timings = [read_timing(path) for path in timing_paths]
    corners = sorted(timing["corner"] for timing in timings)
    if corners != sorted(CORNER_FLAVOURS):
        raise ReportError(f"timing reports cover {corners}, not {sorted(CORNER_FLAVOURS)}")
    for timing in timings:
        roles = ", ".join(f"{key} {value:.3f}" for key, value in sorted(timing["roles"].items()))
        print(f"flow_report: {timing['corner']} worst slack by check (ns): {roles}", file=sys.stderr)

    # Back the DRC report with the router's own count, because an empty report also reads as zero
    drc_listed = count_drc(drc_path)
    drc_metric = read_route_metrics(metrics_path)
    layout_drc = count_layout_drc(layout_drc_path)
    layout = read_layout(layout_path)
    magic_drc = read_magic_drc(magic_drc_path)
    print(f"flow_report: routing DRC {drc_listed} listed, {drc_metric} in the router's metrics; "
          f"KLayout DRC {layout_drc}; Magic DRC {magic_drc}; {layout['antenna_nets']} antenna nets, "
          f"{layout['unrouted_nets']} unrouted nets", file=sys.stderr)

    # Recovery counts with setup and removal with hold, as in OpenSTA's worst slack
    return {
        "setup_slack_ns": min(timing["worst"]["max"] for timing in timings),
        "hold_slack_ns": min(timing["worst"]["min"] for timing in timings),
        "violations": (max(drc_listed, drc_metric) + layout_drc + magic_drc
                       + layout["antenna_nets"] + layout["unrouted_nets"]),
    }


def main():
    parser = argparse.ArgumentParser(description="Print the flow's slack and violation figures")
    parser.add_argument("--timing", nargs="+", required=True, help="one STA report a corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="the routing stage's metrics JSON")
    parser.add_argument("--layout-drc", required=True, help="KLayout's DRC report database of the final GDS")
    parser.add_argument("--layout", required=True, help="antenna and unrouted net counts")
    parser.add_argument("--magic-drc", required=True, help="Magic's DRC count of the final GDS")
    arguments = parser.parse_args()
    try:
        result = figures(arguments.timing, arguments.drc, arguments.route_metrics, arguments.layout_drc,
                         arguments.layout, arguments.magic_drc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
