#!/usr/bin/env python3
# Operating point check of ngspice logs

import argparse
import os
import re
import sys

# ngspice 45 notes each analysis, and the transient fallback when every DC method has failed
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)
FALLBACK = re.compile(r"^Note: Transient op started", re.MULTILINE)
PROGRESS = re.compile(r"^[a-z_]+: ")


class CheckError(Exception):
    pass


def fallbacks(text):
    """Return (line number, last progress line before it) for every transient operating point."""
    found = []
    lines = text.splitlines()
    for match in FALLBACK.finditer(text):
        number = text.count("\n", 0, match.start())
        context = ""
        for line in reversed(lines[:number]):
            if PROGRESS.match(line):
                context = line.strip()
                break
        found.append((number + 1, context))
    return found


def check(path):
    """Return the number of analyses in the log; raise CheckError on a fallback or an unusable log."""
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    with open(path, errors="replace") as handle:
        text = handle.read()
    analyses = len(ANALYSIS.findall(text))
    if analyses == 0:
        raise CheckError(f"{path} records no analysis")
    found = fallbacks(text)
    if found:
        places = "; ".join(f"line {number}" + (f" after '{context}'" if context else "") for number, context in found)
        raise CheckError(
            f"{path}: ngspice fell back to a transient operating point ({places}), "
            "which leaves slow nodes such as VCM_REF unsettled, so the run is void"
        )
    return analyses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail when ngspice took a transient operating point.")
    parser.add_argument("logs", nargs="+", help="ngspice logs, stdout and stderr together")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.logs:
            print(f"checking {path}")
            analyses = check(path)
            print(f"  {analyses} analyses, every operating point from DC")
    except CheckError as error:
        print(f"op_check: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
