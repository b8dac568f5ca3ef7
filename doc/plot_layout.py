# ------------------------------------------------------------------
# plot_layout.py  Layout pictures of the core and the grid
# ------------------------------------------------------------------

import hashlib
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

#          cell        width  height
PICTURES = [
    ("tdc_core", 1400, 760),
    ("tdc_grid", 1100, 760),
]

#          layer       colour     stipple
LAYERS = [
    ((64, 20), "#e8d890", 0),  # nwell
    ((65, 20), "#40a040", 0),  # diffusion
    ((66, 20), "#c03030", 0),  # poly
    ((67, 20), "#8060c0", 1),  # li
    ((68, 20), "#3070d0", 1),  # metal1
    ((69, 20), "#d070a0", 1),  # metal2
    ((70, 20), "#30b0b0", 1),  # metal3
    ((71, 20), "#a07030", 1),  # metal4
]


def add_text(png, key, text):
    """Insert a tEXt chunk before the PNG's IEND chunk."""
    with open(png, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = data.rindex(b"IEND") - 4
    with open(png, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def draw(cell, width, height):
    relative = os.path.join("build", "layout", f"{cell}.gds")
    gds = os.path.join(ROOT, relative)
    png = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make {relative} first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)

    # The kit's layer table is not loaded, so each layer is set here.
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 1, 2, 0, db.DBox(), False)

    with open(gds, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    add_text(png, "Source", f"{relative} (sha256 {digest})")
    print(f"wrote {png} from {relative}")


def main():
    for cell, width, height in PICTURES:
        draw(cell, width, height)


if __name__ == "__main__":
    main()
