"""Render a GDS top cell to a small PNG with KLayout's layout view."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype and fill colour, drawn bottom to top
LAYERS = [
    (64, 20, 0x9FD0FF),  # nwell
    (65, 20, 0x3CB043),  # diffusion
    (65, 44, 0x2E7D32),  # tap
    (66, 20, 0xE53935),  # poly
    (67, 20, 0x8E24AA),  # local interconnect
    (68, 20, 0x1E88E5),  # met1
    (69, 20, 0xF06292),  # met2
    (70, 20, 0x00ACC1),  # met3
    (89, 44, 0xFFB300),  # MIM top plate
    (71, 20, 0x7CB342),  # met4
    (72, 20, 0x6D4C41),  # met5
]


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no top cell")
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="pixels; the height follows the layout")
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
