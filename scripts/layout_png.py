#!/usr/bin/env python3
# ==========================================================================================
# layout_png.py  picture of a drawn cell for the docs
# ==========================================================================================
"""Writes a PNG of the top cell of a GDS file with the kit's layer colours.

Run with $PYTHON_EXE (it needs the klayout module):
    layout_png.py build/gds/jd_core.gds doc/jd_core_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 600


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"layout_png: no file {source}", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    # margin, so labels at the edge stay readable
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.06 * box.width(), 0.06 * box.height()))
    view.save_image(str(target), WIDTH, HEIGHT)
    print(f"layout_png: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
