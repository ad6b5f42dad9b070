#!/usr/bin/env python3
"""Renders a built GDS with the kit's layer colours into a plain PNG, for scripts/layout_figure.py.

usage: layout_png.py BLOCK.gds RENDER.png   (in a Python with KLayout's module: $PYTHON_EXE)

The render holds the top cell and a small margin at the scale at which the figure shows it pixel
for pixel, and names in its text chunks the GDS, the cell, its size, the number of slices that the
figure cuts it into, and the box it shows in um, from which layout_figure.py draws the axes.
`make layout-png` runs both. All but render() uses the standard library only, so that
layout_figure.py and the tests can use it without KLayout.
"""

import math
import os
import struct
import sys
import zlib
from pathlib import Path

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "75/20", "89/44", "83/44"}
MARGIN_UM = 1.0
SIGNATURE = b"\x89PNG\r\n\x1a\n"
# the figure of layout_figure.py shows the render pixel for pixel, in slices of at most AXES_WIDTH pixels
# side by side in the block, stacked at most AXES_HEIGHT pixels high in all; a slice is at most
# MAX_SLICE_ASPECT times as wide as it is high, and there are at most MAX_SLICES of them
AXES_WIDTH = 715
AXES_HEIGHT = 800
MAX_SLICE_ASPECT = 4.0
MAX_SLICES = 4


class PngError(Exception):
    pass


def text_chunks(png):
    """{keyword: text} of a PNG's tEXt chunks."""
    data = Path(png).read_bytes()
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise PngError(f"{png} is not a PNG")
    position, texts = 8, {}
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            keyword, _, text = data[position + 8:position + 8 + length].partition(b"\0")
            texts[keyword.decode("latin-1")] = text.decode("latin-1")
        position += 12 + length
    return texts


def add_text_chunks(png, texts):
    """Writes {keyword: text} as tEXt chunks after the PNG's header."""
    png = Path(png)
    data = png.read_bytes()
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise PngError(f"{png} is not a PNG")
    chunks = b""
    for keyword, text in texts.items():
        body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    png.write_bytes(data[:header_end] + chunks + data[header_end:])


def plan(width_um, height_um):
    """(slices, pixels per um) for a box of that size: as few slices as keep each within MAX_SLICE_ASPECT,
    and the largest scale at which the slices fit AXES_WIDTH and, stacked, AXES_HEIGHT."""
    if width_um <= 0 or height_um <= 0:
        raise ValueError(f"a box of {width_um} by {height_um} um has nothing to draw")
    slices = max(1, min(MAX_SLICES, math.ceil(width_um / (height_um * MAX_SLICE_ASPECT))))
    return slices, min(AXES_WIDTH * slices / width_um, AXES_HEIGHT / (slices * height_um))


def render(gds, png):
    """Renders the GDS's top cell; returns (cell name, (left, right, bottom, top) in um of the image)."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), str(LAYER_PROPERTIES), True)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    cell = view.cellview(0).layout().top_cell()
    drawn = cell.dbbox()
    box = drawn.enlarged(db.DVector(MARGIN_UM, MARGIN_UM))
    slices, scale = plan(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box)
    shown = view.box()
    view.save_image(str(png), width, height)
    return {"Cell": cell.name, "Size": f"{drawn.width():.2f} {drawn.height():.2f}", "Slices": str(slices),
            "Extent": " ".join(f"{value:.4f}" for value in (shown.left, shown.right, shown.bottom, shown.top))}


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: layout_png.py BLOCK.gds RENDER.png")
    gds, png = map(Path, arguments)
    if not gds.is_file():
        raise SystemExit(f"layout_png.py: {gds} is missing")
    png.parent.mkdir(parents=True, exist_ok=True)
    facts = render(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"layout_png.py: {png} was not written")
    add_text_chunks(png, {"Comment": f"rendered by scripts/layout_png.py from {gds}", "Source": str(gds), **facts})


if __name__ == "__main__":
    main(sys.argv[1:])
