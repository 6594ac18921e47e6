#!/usr/bin/env python3
"""Renders the drawn string to a PNG with a layer legend."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Layers shown, bottom first: name, GDS layer and datatype, colour
SHOWN = [
    ("NWell", (31, 0), 0x9fc5e8),
    ("Activ", (1, 0), 0x2e9e3a),
    ("GatPoly", (5, 0), 0xd03030),
    ("PolyRes", (128, 0), 0xf0a020),
    ("Metal1", (8, 0), 0x3060e0),
    ("Metal2", (10, 0), 0xc040c0),
    ("Metal3", (30, 0), 0x20b0b0),
    ("Metal4", (50, 0), 0x808000),
]

# Legend drawn into the layout on layers the kit does not use
LEGEND_SWATCH = (1000, 0)
LEGEND_TEXT = (1001, 0)


def add_legend(layout, top, box):
    """A swatch and a name for each layer, in a strip under the cell."""
    size = box.width() / 60
    y = box.bottom - 2.5 * size
    x = box.left
    generator = db.TextGenerator.default_generator()
    text_layer = layout.layer(*LEGEND_TEXT)
    swatches = []
    for name, _, _ in SHOWN:
        swatch = layout.layer(LEGEND_SWATCH[0], len(swatches))
        top.shapes(swatch).insert(db.DBox(x, y, x + size, y + size))
        swatches.append(swatch)
        label = generator.text(name, layout.dbu, size)
        top.shapes(text_layer).insert(label.moved(db.Point(int((x + 1.4 * size) / layout.dbu), int(y / layout.dbu))))
        x += (1.4 + 0.75 * len(name) + 1.2) * size
    return db.DBox(box.left, y - size, max(box.right, x), box.top)


def layer_node(source, name, colour, dither):
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    return props


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/konlad_string.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/plots/konlad_string_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    view_box = add_legend(layout, top, top.dbbox())
    margin = view_box.width() * 0.02
    view_box = view_box.enlarged(margin, margin)
    height = int(args.width * view_box.height() / view_box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.active_cellview_index = view.show_layout(layout, False)
    view.clear_layers()
    for i, (name, (number, datatype), colour) in enumerate(SHOWN):
        dither = 0 if name in ("NWell", "PolyRes") else 5
        view.insert_layer(view.end_layers(), layer_node(f"{number}/{datatype}@1", name, colour, dither))
        swatch = layer_node(f"{LEGEND_SWATCH[0]}/{i}@1", "", colour, 0)
        view.insert_layer(view.end_layers(), swatch)
    view.insert_layer(view.end_layers(), layer_node(f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@1", "", 0x000000, 0))
    view.max_hier()
    view.zoom_box(view_box)
    image = view.get_pixels_with_options(args.width, height)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    image.write_png(args.out)
    print(f"{args.out}: {image.width()} x {image.height()} pixels")


if __name__ == "__main__":
    main()
