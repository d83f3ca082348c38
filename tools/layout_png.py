# ----------------------------------------------------------------------------
# layout_png.py    Picture of the drawn core cells
# ----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers of the picture, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xC8E6C9),
    (65, 20, 0x66BB6A),
    (66, 20, 0xE53935),
    (67, 20, 0x8E24AA),
    (68, 20, 0x1E88E5),
    (69, 20, 0xFB8C00),
    (70, 20, 0x00ACC1),
    (71, 20, 0x6D4C41),
    (89, 44, 0xFDD835),
]


def compose(paths, gap):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    return layout, top


def render(layout, top, output, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(output, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    layout, top = compose(arguments.gds, 20.0)
    if top.dbbox().empty():
        sys.exit("no shapes in " + " ".join(arguments.gds))
    render(layout, top, arguments.output, arguments.width)


if __name__ == "__main__":
    main()
