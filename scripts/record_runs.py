#!/usr/bin/env python3
# Records from signoff sim runs

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
FALLBACK = "Transient op started"
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RecordError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RecordError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_at(text):
    if not text:
        return None, []
    name, _, values = text.partition("=")
    if not name or not values:
        raise RecordError(f"--at wants NAME=VALUES, not {text!r}")
    return name, [spice_number(value) for value in values.split(",")]


def parse_run_name(name, corners, parameter):
    """Corner, parameter value and sample of a run folder such as tt_dt_0.0_sample_3."""
    corner_pattern = "|".join(re.escape(corner) for corner in sorted(corners, key=len, reverse=True))
    at_pattern = rf"(?:_{re.escape(parameter)}_(?P<value>[^_]+))" if parameter else ""
    match = re.fullmatch(rf"(?P<corner>{corner_pattern}){at_pattern}(?:_sample_(?P<sample>\d+))?", name)
    if not match:
        return None
    value = spice_number(match.group("value")) if parameter else None
    sample = int(match.group("sample")) if match.group("sample") else None
    return match.group("corner"), value, sample


def read_logs(folder):
    text = ""
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            text += path.read_text(errors="replace") + "\n"
    if not text.strip():
        raise RecordError("no run.log or post.log")
    return text


def read_figures(text, figures):
    """Last value printed under each name in the run's logs."""
    printed = {}
    for name, value in FIGURE_LINE.findall(text):
        printed[name] = value
    values = {}
    for name in figures:
        if name not in printed:
            continue
        try:
            value = float(printed[name])
        except ValueError:
            continue
        if math.isfinite(value):
            values[name] = value
    return values


def same_value(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second), 1e-30)


def collect(runs_folder, corners, parameter, values, samples, figures, fallback_doubtful=False):
    """One row a run that was asked for, in corner, value and sample order, failures included."""
    found = []
    if runs_folder.is_dir():
        for folder in sorted(path for path in runs_folder.iterdir() if path.is_dir()):
            parsed = parse_run_name(folder.name, corners, parameter)
            if parsed:
                found.append((parsed, folder))
    rows = []
    for corner in corners:
        for value in (values if parameter else [None]):
            for sample in (range(1, samples + 1) if samples else [None]):
                matches = [folder for (run_corner, run_value, run_sample), folder in found
                           if run_corner == corner and run_sample == sample
                           and (value is None or same_value(run_value, value))]
                row = {"corner": corner, "value": value, "sample": sample, "figures": {}, "run": "", "note": ""}
                if not matches:
                    row["status"] = "failed"
                    row["note"] = "no run folder"
                    rows.append(row)
                    continue
                row["run"] = str(matches[0])
                text = ""
                try:
                    text = read_logs(matches[0])
                    row["figures"] = read_figures(text, figures)
                except RecordError as error:
                    row["note"] = str(error)
                missing = [name for name in figures if name not in row["figures"]]
                if missing and not row["note"]:
                    row["note"] = "no " + " ".join(missing)
                row["status"] = "failed" if missing else "ok"

                # An operating point from the transient fallback is not a settled DC solution
                if fallback_doubtful and row["status"] == "ok" and FALLBACK in text:
                    row["status"] = "doubtful"
                    row["note"] = "operating point through the transient fallback"
                rows.append(row)
    return rows


def worst_by_corner(rows, figure):
    """Largest magnitude of a figure at each corner, sign kept, over the runs that passed."""
    worst = {}
    for row in rows:
        if row["status"] != "ok":
            continue
        value = row["figures"][figure]
        if row["corner"] not in worst or abs(value) > abs(worst[row["corner"]][0]):
            worst[row["corner"]] = (value, row["run"])
    return worst


def write_record(path, rows, header_lines, figures, at_column, at_scale, netlist):
    columns = ["corner"] + ([at_column] if at_column else []) + ["sample", "status"] + figures
    columns += ["netlist", "run", "note"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            fields = [row["corner"]]
            if at_column:
                fields.append(f"{row['value'] * at_scale:.6g}")
            fields += ["" if row["sample"] is None else str(row["sample"]), row["status"]]
            fields += [f"{row['figures'][name]:.6g}" if name in row["figures"] else "" for name in figures]
            fields += [netlist, row["run"], row["note"].replace(",", ";")]
            handle.write(",".join(fields) + "\n")


def run_signoff(command):
    """Run signoff sim, echo its output as it comes, and return its netlist line and exit code."""
    print(f"record_runs: {' '.join(command)}", flush=True)
    netlist_line = ""
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            if "netlists" in line or line.startswith("Not a sign-off"):
                netlist_line = line.strip()
    return netlist_line, process.returncode


def main():
    parser = argparse.ArgumentParser(description="run a bench with signoff sim and record every run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples a corner, 0 for none")
    parser.add_argument("--at", default="", help="NAME=VALUES passed to signoff sim --at")
    parser.add_argument("--at-column", default="", help="record column for the --at value")
    parser.add_argument("--at-scale", type=float, default=1.0, help="factor from the --at value to its column")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--worst", nargs="+", default=[], help="figures whose largest magnitude is printed a corner")
    parser.add_argument("--out", required=True, help="signoff sim --out folder")
    parser.add_argument("--record", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--fallback-doubtful", action="store_true",
                        help="mark runs whose operating point needed the transient fallback as doubtful")
    parser.add_argument("--collect-only", action="store_true", help="record the runs already in --out")
    args = parser.parse_args()

    try:
        parameter, values = parse_at(args.at)
        unknown = [name for name in args.worst if name not in args.figures]
        if unknown:
            raise RecordError(f"--worst {' '.join(unknown)} not among --figures")
    except RecordError as error:
        print(f"record_runs: error: {error}", file=sys.stderr)
        return 2
    at_column = (args.at_column or parameter) if parameter else ""

    # Run the bench
    command = ["signoff", "sim", args.config, args.bench, "--corner", ",".join(args.corners),
               "--samples", str(args.samples), "-j", str(args.jobs), "--out", args.out]
    if args.at:
        command += ["--at", args.at]
    if args.schematic:
        command.append("--schematic")
    netlist_line, code = "", 0
    if not args.collect_only:
        netlist_line, code = run_signoff(command)
        if code != 0:
            print(f"record_runs: signoff sim exited with {code}, recording what it left", flush=True)

    # Collect every run asked for
    try:
        rows = collect(Path(args.out) / "spec" / args.bench, args.corners, parameter, values, args.samples,
                       args.figures, args.fallback_doubtful)
    except RecordError as error:
        print(f"record_runs: error: {error}", file=sys.stderr)
        return 1
    if not any(row["run"] for row in rows):
        print(f"record_runs: error: no runs of {args.bench} under {args.out}", file=sys.stderr)
        return 1

    # Write the record, failures included
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = [f"written by scripts/record_runs.py ({stamp}) from the runs of: {' '.join(command)}"]
    if netlist_line:
        header.append(f"signoff said: {netlist_line}")
    netlist = "schematic" if args.schematic else "extracted core"
    write_record(Path(args.record), rows, header, args.figures, at_column, args.at_scale, netlist)
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"record_runs: wrote {len(rows)} runs to {args.record}, {len(failed)} failed or doubtful")
    for row in failed:
        print(f"record_runs: {row['status']} {row['corner']} {row['run'] or '(no folder)'}: {row['note']}")
    for figure in args.worst:
        for corner, (value, run) in worst_by_corner(rows, figure).items():
            print(f"record_runs: worst {figure} at {corner} = {value:.6g} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
