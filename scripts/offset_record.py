#!/usr/bin/env python3
"""Record every mismatch sample's residual offset from a chop run"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

FIGURES = ("gain_db", "out_dc_mv", "offset_uv", "ripple_mvpp")
LIMIT_UV = 30.0


class RecordError(Exception):
    pass


def read_sample(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"no post.log in {folder}")
    found = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", log.read_text(), re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{log} lacks {', '.join(missing)}")
    values = {name: float(found[name]) for name in FIGURES}
    if not all(math.isfinite(value) for value in values.values()):
        raise RecordError(f"{log} holds a value that is not finite")
    # sign the offset by the output DC, referred to the input by the measured gain
    values["signed_offset_uv"] = values["out_dc_mv"] * 1e3 / 10 ** (values["gain_db"] / 20)
    return values


def collect(run_folder, corner):
    chop = run_folder / "spec" / "chop"
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = {}
    for folder in chop.glob(f"{corner}_sample_*") if chop.is_dir() else []:
        match = pattern.match(folder.name)
        if match:
            samples[int(match.group(1))] = read_sample(folder)
    if not samples:
        raise RecordError(f"no samples of corner {corner} under {chop}")
    expected = set(range(1, max(samples) + 1))
    if set(samples) != expected:
        raise RecordError(f"samples missing: {sorted(expected - set(samples))}")
    return samples


def summary(samples):
    offsets = [values["signed_offset_uv"] for values in samples.values()]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) if len(offsets) > 1 else 0.0
    worst = max(samples, key=lambda number: abs(samples[number]["signed_offset_uv"]))
    beyond = sorted(number for number, values in samples.items() if abs(values["signed_offset_uv"]) > LIMIT_UV)
    return {"count": len(offsets), "mean_uv": mean, "sigma_uv": sigma, "worst_sample": worst,
            "worst_uv": samples[worst]["signed_offset_uv"], "beyond_limit": beyond}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        print(f"offset_record: reading {arguments.run_folder}", file=sys.stderr)
        samples = collect(arguments.run_folder, arguments.corner)
    except RecordError as error:
        print(f"offset_record: error: {error}", file=sys.stderr)
        return 1
    figures = summary(samples)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"# written by scripts/offset_record.py ({stamp}) from `{arguments.command}`, corner {arguments.corner}",
        f"# {figures['count']} samples, mean {figures['mean_uv']:.2f} uV, standard deviation {figures['sigma_uv']:.2f} uV, "
        f"worst sample {figures['worst_sample']} at {figures['worst_uv']:.2f} uV, "
        f"beyond {LIMIT_UV:g} uV: {' '.join(map(str, figures['beyond_limit'])) or 'none'}",
        "sample,signed_offset_uv,offset_uv,out_dc_mv,gain_db,ripple_mvpp",
    ]
    for number in sorted(samples):
        values = samples[number]
        lines.append(f"{number},{values['signed_offset_uv']:.3f},{values['offset_uv']:.3f},"
                     f"{values['out_dc_mv']:.5f},{values['gain_db']:.4f},{values['ripple_mvpp']:.2f}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")
    print(lines[1][2:])
    print(f"offset_record: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
