"""Sense core layout plot"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer and datatype, colour, stipple, name
LAYERS = [
    ((64, 20), 0xC8A0E8, 1, "nwell"),
    ((65, 20), 0x20A020, 0, "diff"),
    ((65, 44), 0x80D080, 0, "tap"),
    ((86, 20), 0xF0C080, 1, "rpm"),
    ((66, 20), 0xE02020, 0, "poly"),
    ((66, 13), 0xFF9090, 0, "poly resistor"),
    ((67, 20), 0x4060FF, 5, "li"),
    ((68, 20), 0x20A0F0, 5, "met1"),
    ((69, 20), 0xF0A000, 9, "met2"),
    ((70, 20), 0xB040C0, 9, "met3"),
    ((71, 20), 0x40C0B0, 9, "met4"),
]
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/sense_core.gds")
    parser.add_argument("--png", default="doc/sense_core_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # Read the layout
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing; run make layout first")
    print(f"plot_layout: reading {gds}")
    source = db.Layout()
    source.read(str(gds))
    cell = source.top_cell()
    print(f"plot_layout: {cell.name} is {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")

    # Turn a tall cell on its side so that the image stays readable
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("plot")
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    turn = db.Trans.R270 if cell.dbbox().height() > cell.dbbox().width() else db.Trans.R0
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(turn)))
    box = top.dbbox()

    # Set up the view, one entry for each layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")
    index = view.show_layout(layout, True)
    view.clear_layers()
    for (number, datatype), colour, stipple, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = 0xFF000000 | colour
        node.frame_color = 0xFF000000 | colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABEL_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = 0xFF000000
        node.frame_color = 0xFF000000
        node.text_color = 0xFF000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # Save a small image
    height = int(args.width * (box.height() + 2.0) / (box.width() + 2.0))
    png = Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png) // 1024} kB, {args.width} x {height} px)")


if __name__ == "__main__":
    main()
