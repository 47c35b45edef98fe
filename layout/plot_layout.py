#!/usr/bin/env python3
"""Plot the drawn core from its GDS into a small PNG."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and dither; drawn bottom first
LAYERS = [
    ((1, 0), 0x00CC66, 0),     # Activ
    ((31, 0), 0xCCCCCC, 2),    # NWell
    ((44, 0), 0xFFCC00, 2),    # ThickGateOx
    ((5, 0), 0xFF0000, 0),     # GatPoly
    ((8, 0), 0x0000FF, 2),     # Metal1
    ((10, 0), 0xFF00FF, 2),    # Metal2
    ((30, 0), 0x00CCCC, 2),    # Metal3
    ((50, 0), 0x996633, 2),    # Metal4
    ((67, 0), 0x3366FF, 1),    # Metal5
    ((36, 0), 0xFF6600, 1),    # MIM
    ((126, 0), 0x9933CC, 1),   # TopMetal1
]

# white band between stacked strips, in pixels
GAP = 8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    parser.add_argument("--strips", type=int, default=2,
                        help="cut the cell along x into this many strips, stacked top to bottom")
    args = parser.parse_args()
    if args.strips < 1:
        sys.exit("--strips must be at least 1")

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    # render each strip on its own, then join the raw ARGB rows
    box = tops[0].dbbox()
    step = box.width() / args.strips
    margin = 0.02 * step
    height = max(60, round(args.width * (box.height() + 2 * margin) / (step + 2 * margin)))
    gap = bytes([0xFF] * 4 * args.width * GAP)
    pixels = []
    for number in range(args.strips):
        left = box.left + number * step
        target = db.DBox(left - margin, box.bottom - margin, left + step + margin, box.top + margin)
        strip = view.get_pixels_with_options(args.width, height, 0, 0, 0, target)
        if number:
            pixels.append(gap)
        pixels.append(strip.to_bytes()[8:])
    total = args.strips * height + (args.strips - 1) * GAP
    header = args.width.to_bytes(4, "little") + total.to_bytes(4, "little")
    lay.PixelBuffer.from_bytes(header + b"".join(pixels)).write_png(args.png)


if __name__ == "__main__":
    main()
