"""Writes a PNG of a GDS cell with the kit's layer colours: python3 layout/plot.py GDS CELL PNG."""

import os
import sys

import klayout.lay as lay


def main(gds, cell, png, width=1200):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"plot: {gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot.py GDS CELL PNG")
    main(*sys.argv[1:])
