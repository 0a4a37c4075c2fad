#!/usr/bin/env python3
# Planted fault against the product, from signoff sim logs

import argparse
import datetime
import re
import sys
from pathlib import Path


class RecordError(Exception):
    pass


def bench_figures(path):
    """Figures of the one 'BENCH CORNER: name=value, ...' line of a signoff sim log, ranges left out."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    lines = re.findall(r"^(\w+) (\w+): (\w+=.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise RecordError(f"{path} holds {len(lines)} figure lines, not one")
    bench, corner, body = lines[0]
    figures = {}
    for item in body.split(", "):
        name, _, value = item.partition("=")
        if ".." in value:
            continue
        try:
            figures[f"{bench}.{name}"] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {item} is not a figure")
    return corner, figures


def main():
    parser = argparse.ArgumentParser(description="record a planted fault's figures beside the product's")
    parser.add_argument("--product", nargs="+", required=True, help="signoff sim logs of the product")
    parser.add_argument("--fault", nargs="+", required=True, help="the same runs on the patched copy")
    parser.add_argument("--patch", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True)
    args = parser.parse_args()

    try:
        product, fault = {}, {}
        corners = set()
        for logs, figures in ((args.product, product), (args.fault, fault)):
            for path in logs:
                corner, found = bench_figures(path)
                corners.add(corner)
                figures.update(found)
        if len(corners) != 1:
            raise RecordError(f"the logs cover the corners {sorted(corners)}, not one")
        names = [name for name in product if name in fault]
        if not names:
            raise RecordError("the product and the fault share no figure")
    except (RecordError, OSError) as error:
        print(f"fault_record: error: {error}", file=sys.stderr)
        return 1

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(args.output, "w") as handle:
        handle.write(f"# written by scripts/fault_record.py ({stamp}): {args.command}, "
                     f"{args.patch} applied to a copy, at {corners.pop()}\n")
        handle.write(f"# product runs: {' '.join(args.product)}; fault runs: {' '.join(args.fault)}\n")
        handle.write("figure,product,fault\n")
        for name in names:
            handle.write(f"{name},{product[name]:.6g},{fault[name]:.6g}\n")
            print(f"fault_record: {name}: {product[name]:.6g} -> {fault[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
