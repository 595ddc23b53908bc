#!/usr/bin/env python3
"""Render a GDS layout to a small PNG with KLayout's layout view."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers, bottom to top: colour and KLayout dither pattern (0 solid, 1 hollow)
LAYERS = [
    ((65, 20), "diff", 0x30a030, 0),
    ((65, 44), "tap", 0x70c070, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((67, 20), "li1", 0x8060c0, 1),
    ((68, 20), "met1", 0x3070e0, 9),
    ((69, 20), "met2", 0xe08020, 5),
    ((70, 20), "met3", 0x20b0b0, 1),
    ((89, 44), "capm", 0xd8c840, 3),
    ((71, 20), "met4", 0xc040c0, 7),
    ((72, 20), "met5", 0x606060, 8),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--max-kb", type=int, default=300)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: no {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.width, height)
    size_kb = args.output.stat().st_size / 1024
    if size_kb > args.max_kb:
        sys.exit(f"layout_png: {args.output} is {size_kb:.0f} kB, over {args.max_kb} kB")
    print(f"{args.output}: {args.width} x {height}, {size_kb:.0f} kB")


if __name__ == "__main__":
    main()
