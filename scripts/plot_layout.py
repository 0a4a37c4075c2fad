#!/usr/bin/env python3
"""PNG pictures of the drawn blocks"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ("chopper_in", "chopper_fb", "chopper_out", "cap_array", "first_stage", "core")


def render(gds, layer_properties, output, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
    height = max(1, int(round(width * box.height() / max(box.width(), 1e-9))))
    view.save_image(str(output), width, min(height, 3 * width))
    return box


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--width", type=int, default=360)
    parser.add_argument("--block", action="append", choices=BLOCKS, help="draw only this block (repeatable)")
    arguments = parser.parse_args()

    layer_properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.is_file():
        print(f"plot_layout: error: no layer properties at {layer_properties}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for block in arguments.block or BLOCKS:
        gds = arguments.gds / f"{block}.gds"
        if not gds.is_file():
            print(f"plot_layout: error: no {gds}; run make layout first", file=sys.stderr)
            return 1
        output = arguments.out / f"layout_{block}.png"
        box = render(gds, layer_properties, output, arguments.width)
        print(f"plot_layout: {block} {box.width():.1f} x {box.height():.1f} um, wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
