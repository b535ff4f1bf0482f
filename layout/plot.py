#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py
# PNG views of the drawn cells
# ------------------------------------------------------------------------------
"""Render build/layout/CELL.gds to doc/CELL_layout.png with the kit's layer colours.

Runs under the Python that holds the klayout module ($PYTHON_EXE). The
committed PNGs were written by `make layout-plot`, which first runs the
layout scripts.
"""

import argparse
import os
import sys
from pathlib import Path

try:
    from klayout import db, lay
except ImportError:
    raise SystemExit("plot.py: the klayout module is missing; run it with $PYTHON_EXE")

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers shown, bottom up, the MIM and its plates last
SHOWN = [(31, 0), (1, 0), (14, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0),
         (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)]
CELLS = ["atten", "prevga"]


def render(gds, out, width, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(out), width, height)
    print(f"plot.py: {out} ({out.stat().st_size / 1000:.0f} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to render")
    parser.add_argument("--layout", default="build/layout", help="folder of the GDS files")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / LAYER_PROPERTIES).is_file():
        raise SystemExit(f"plot.py: the kit's layer properties are not under PDK_ROOT ({pdk})")
    out = Path(args.out)
    if not out.is_dir():
        raise SystemExit(f"plot.py: the folder {out} does not exist")
    for cell in args.cells:
        gds = Path(args.layout) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"plot.py: {gds} is missing; run make layout first")
        render(gds, out / f"{cell}_layout.png", args.width, Path(pdk) / LAYER_PROPERTIES)


if __name__ == "__main__":
    sys.exit(main())
