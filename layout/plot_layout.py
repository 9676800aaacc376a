#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the documents."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    if len(sys.argv) != 2:
        print("usage: plot_layout.py CELL", file=sys.stderr)
        return 2
    cell = sys.argv[1]
    GDS = ROOT / "build" / "layout" / f"{cell}.gds"
    PNG = ROOT / "doc" / f"{cell}.png"
    if not GDS.exists():
        print(f"missing {GDS.relative_to(ROOT)}: run make layout first", file=sys.stderr)
        return 1

    # Load the layout with the kit's layer colours
    print(f"reading {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # Hide the marker layers, which cover the devices
    for layer in view.each_layer():
        if layer.source_layer in (81, 75, 235):
            layer.visible = False

    # Write the picture
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(900 * box.height() / box.width()))
    view.save_image(str(PNG), 900, height)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
