# ------------------------------------------------------------------
# plot_layout.py  Writes doc/tdc_grid_layout.png from the drawn grid
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "layout", "tdc_grid.gds")
PNG = os.path.join(ROOT, "doc", "tdc_grid_layout.png")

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


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, False)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell("tdc_grid").cell_index(), index)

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
    view.save_image_with_options(PNG, 1100, 760, 1, 2, 0, db.DBox(), False)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
