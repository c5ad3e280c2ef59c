#!/usr/bin/env python3
# ------------------------------------------------------------------
# render_layout.py  PNG of a built GDS with the kit's layer colours
# ------------------------------------------------------------------
"""Run with the klayout module, from the project root:

    $PYTHON_EXE scripts/render_layout.py GDS CELL PNG [WIDTH]
"""

import os
import pathlib
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, cell, png, width):
    if not pathlib.Path(gds).is_file():
        raise FileNotFoundError(gds)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise KeyError(f"no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    render(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) == 5 else 800)
