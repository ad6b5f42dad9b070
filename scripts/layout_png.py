#!/usr/bin/env python3
"""Writes a small PNG of a built GDS with the kit's layer colours, for doc/.

The image is generated; it is remade with `make layout-png` from build/gds.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "75/20", "89/44", "83/44"}
WIDTH = 800
MIN_HEIGHT = 120


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), str(LAYER_PROPERTIES), True)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(MIN_HEIGHT, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: layout_png.py BLOCK.gds BLOCK.png")
    gds, png = map(Path, arguments)
    if not gds.is_file():
        raise SystemExit(f"layout_png.py: {gds} is missing")
    render(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"layout_png.py: {png} was not written")


if __name__ == "__main__":
    main(sys.argv[1:])
