#!/usr/bin/env python3
"""Renders a GDS to a PNG with the kit's layer colours (python3 layout/render.py GDS PNG)."""
import os
import pathlib
import sys

import klayout.lay as lay

LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = 1400
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main()
