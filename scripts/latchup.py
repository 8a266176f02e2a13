#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latchup.py   substrate-tie distance of every part of the nMOS diffusion
# ------------------------------------------------------------------------------
# Layout rule LU.b of the kit: no part of N+Activ in PWell may lie more
# than 20 um from a pSD tie in PWell. The kit's deck flags only an N+Activ
# shape that no grown tie touches at all, so a long finger tied at one end
# passes it; this script grows the ties by a 64-sided polygon inscribed in
# the 20 um circle and reports every part of N+Activ left outside.
#
#   latchup.py GDS [GDS ...] [--max 20]
#
# Exit 1 on any part too far from a tie, 2 on a file that can't be read.
# Layers as the kit's deck derives them: N+Activ is Activ outside pSD and
# nSD:block; PWell is all that is outside NWell and PWell:block.
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def far_parts(path, limit):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells" % (path, len(tops)))
    top = tops[0]
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox().enlarged(db.Vector(1, 1)))
    pwell -= region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nact = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    radius = limit / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64)))
                         for k in range(64)])
    # convex pieces keep the sum quick
    reach = ties.decompose_convex_to_region().minkowski_sum(circle)
    reach.merge()
    far = nact - reach
    far.merge()
    return top.name, nact.count(), ties.count(), [p.bbox().to_dtype(layout.dbu) for p in far.each()]


def main():
    parser = argparse.ArgumentParser(description="parts of N+Activ too far from a substrate tie")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--max", type=float, default=20.0, help="largest distance to a tie, um")
    args = parser.parse_args()
    failed = False
    for path in args.gds:
        try:
            name, nshapes, nties, far = far_parts(path, args.max)
        except Exception as error:  # an unreadable layout is no pass
            print("latchup: %s: %s" % (path, error))
            sys.exit(2)
        print("latchup: %s: %d N+Activ shapes, %d ties, %d parts over %.1f um from a tie"
              % (name, nshapes, nties, len(far), args.max))
        for box in far[:10]:
            print("  at %s" % (box,))
        failed = failed or bool(far)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
