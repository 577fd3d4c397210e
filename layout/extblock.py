#!/usr/bin/env python3
# ============================================================================
# extblock.py  adds EXTBlock over each rppd body of a GDS
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
POLYRES   = (128, 0)
GATPOLY   = (5, 0)
PSD       = (14, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)

ENCLOSURE = 0.18   # Rppd.d, EXTBlock around the whole resistor poly
SPACE     = 0.31   # EXTB.b, gaps below it are closed


def microns(layout, value):
    return round(value / layout.dbu)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: extblock.py GDS\n")
        return 2
    path = Path(argv[1])
    if not path.exists():
        sys.stderr.write(f"extblock: {path} is missing; the layout script did not finish\n")
        return 1

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.stderr.write(f"extblock: {path} has {len(tops)} top cells, expected one\n")
        return 1
    top = tops[0]

    # rppd bodies, PolyRes in pSD and clear of the nSD of an rhigh
    bodies = region(layout, top, POLYRES)
    bodies = bodies.inside(region(layout, top, PSD)).outside(region(layout, top, NSD))
    if bodies.is_empty():
        sys.stderr.write(f"extblock: {path} holds no rppd body\n")
        return 1

    # Each body with the poly heads that touch it, grown and merged
    heads = region(layout, top, GATPOLY).interacting(bodies.sized(microns(layout, 0.005)))
    grow = microns(layout, ENCLOSURE)
    close = microns(layout, SPACE / 2 + 0.005)
    block = (bodies + heads).merged().sized(grow)

    # Merged with any EXTBlock already in the top cell, so that a second run
    # changes nothing
    shapes = top.shapes(layout.layer(*EXTBLOCK))
    block = (block + db.Region(shapes)).merged().sized(close).sized(-close)
    shapes.clear()
    shapes.insert(block)

    layout.write(str(path))
    print(f"extblock: {bodies.count()} rppd bodies covered in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
