#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extblock.py   add EXTBlock over every rppd of a GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck then
# finds no resistor. The marker covers GatPoly and PolyRes of each rppd
# cell, grown by 0.18 um.

import argparse
import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="GDS to mark, rewritten in place unless --out is given")
    parser.add_argument("--out")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)

    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))
        if body.is_empty():
            sys.exit("extblock: cell %s has no GatPoly or PolyRes" % cell.name)
        cell.shapes(block).clear()
        cell.shapes(block).insert(body.merged().sized(grow))
        marked += 1

    layout.write(args.out or args.gds)
    print("extblock: %d rppd cell(s) marked in %s" % (marked, args.out or args.gds))


if __name__ == "__main__":
    main()
