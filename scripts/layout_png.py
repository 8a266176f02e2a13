#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py   small PNG view of a drawn block
# ------------------------------------------------------------------------------

import argparse
import math
import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern
LAYERS = [
    (31, 0, 0xB0D8B0, 1),    # NWell
    (1, 0, 0x30A030, 0),     # Activ
    (14, 0, 0xE0A040, 2),    # pSD
    (28, 0, 0x909090, 2),    # SalBlock
    (5, 0, 0xD03030, 0),     # GatPoly
    (6, 0, 0x000000, 0),     # Cont
    (8, 0, 0x3050E0, 3),     # Metal1
    (19, 0, 0xD040D0, 2),    # Via1
    (10, 0, 0xE0C000, 5),    # Metal2
    (29, 0, 0x000000, 0),    # Via2
    (30, 0, 0x20B0B0, 3),    # Metal3
    (50, 0, 0xE06020, 5),    # Metal4
    (67, 0, 0x8060C0, 3),    # Metal5
    (111, 0, 0x808000, 1),   # EXTBlock
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png", nargs="?", help="default doc/plots/CELL_layout.png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--strips", type=int,
                        help="horizontal slices stacked top to bottom; default one per 4:1 of aspect")
    args = parser.parse_args()
    if args.png is None:
        args.png = "doc/plots/%s_layout.png" % os.path.splitext(os.path.basename(args.gds))[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit("layout_png: %s has %d top cells" % (args.gds, len(top)))

    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    box = top[0].dbbox()
    strips = args.strips or max(1, math.ceil(box.width() / box.height() / 4.0))
    span = box.width() / strips
    height = max(1, round(args.width * box.height() / span))
    if strips == 1:
        view.zoom_fit()
        view.save_image(args.png, args.width, height)
        return

    # A wide block such as the master is cut into strips, left part on top,
    # so that its columns stay readable at the page width.
    rows = []
    for k in range(strips):
        left = box.left + k * span
        view.zoom_box(db.DBox(left, box.bottom, left + span, box.top))
        raw = view.get_pixels(args.width, height).to_bytes()
        rows.append(raw[8:])
        if k < strips - 1:
            rows.append(b"\xff" * (4 * args.width * 6))
    total = strips * height + 6 * (strips - 1)
    image = lay.PixelBuffer.from_bytes(struct.pack("<II", args.width, total) + b"".join(rows))
    image.write_png(args.png)


if __name__ == "__main__":
    main()
