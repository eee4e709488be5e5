import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# (layer, datatype, name, fill colour, dither pattern)
SHOWN = [
    ((31, 0), "NWell", 0x2E7D32, 5),
    ((1, 0), "Activ", 0x43A047, 2),
    ((5, 0), "GatPoly", 0xE53935, 2),
    ((8, 0), "Metal1", 0x1E88E5, 9),
    ((10, 0), "Metal2", 0xFB8C00, 9),
    ((30, 0), "Metal3", 0x8E24AA, 9),
    ((19, 0), "Via1", 0x000000, 0),
    ((29, 0), "Via2", 0x000000, 0),
    ((67, 0), "Metal5", 0x6D4C41, 9),
    ((36, 0), "MIM", 0xFDD835, 5),
    ((126, 0), "TopMetal1", 0x00ACC1, 9),
    ((134, 0), "TopMetal2", 0xD81B60, 9),
    ((129, 0), "Vmim", 0x000000, 0),
    ((125, 0), "TopVia1", 0x000000, 0),
    ((133, 0), "TopVia2", 0x000000, 0),
]


def render(path, cell_name, target, width):
    if not os.path.isfile(path):
        raise SystemExit(f"picture: layout file {path} does not exist")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(path, False)
    except RuntimeError as error:
        raise SystemExit(f"picture: {path} can't be read: {str(error).splitlines()[0]}")
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"picture: {path} has no cell {cell_name}")
    view.cellview(index).cell = cell
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(cell.dbbox().enlarged(1.0, 1.0))
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"picture: {target} of {cell_name}, {box.width():.2f} x {box.height():.2f} um, {width} x {height} pixels")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG picture of a cell's layout for the documents.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("target", help="PNG file")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)
    render(args.layout, args.cell, args.target, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
