#!/usr/bin/env python3
# ============================================================================
# guard_ring.py  closed p+ guard ring around every MOS gate
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

EXIT_PASS  = 0
EXIT_FAIL  = 1
EXIT_ERROR = 2

GRID_UM    = 0.005
GDS_HEADER = b"\x00\x06\x00\x02"
MAX_LISTED = 4

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------
# names and numbers as in sg13g2.lyp
LAYERS = {
    "Activ.drawing":       (1,   0),
    "Activ.filler":        (1,   22),
    "GatPoly.drawing":     (5,   0),
    "GatPoly.filler":      (5,   22),
    "Cont.drawing":        (6,   0),
    "nSD.drawing":         (7,   0),
    "Metal1.drawing":      (8,   0),
    "Metal1.slit":         (8,   24),
    "pSD.drawing":         (14,  0),
    "RES.drawing":         (24,  0),
    "NWell.drawing":       (31,  0),
    "ThickGateOx.drawing": (44,  0),
    "PWell.block":         (46,  21),
    "PolyRes.drawing":     (128, 0),
}


class CheckError(Exception):
    pass


class LineParser(argparse.ArgumentParser):
    def error(self, message):
        print(f"guard_ring: ERROR {message}")
        sys.exit(EXIT_ERROR)


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def read_layout(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: unreadable ({error.strerror})")
    if not head:
        raise CheckError(f"{path}: empty file")

    # KLayout also reads OASIS, DXF and CIF, so the GDSII header record is
    # tested first to refuse any other stream.
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise CheckError(f"{path}: unreadable GDS ({message})")
    if layout.cells() == 0:
        raise CheckError(f"{path}: GDS holds no cell")
    return layout


def pick_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"cell {name} not found")
        return cell

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def flat_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(number, datatype))
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------
class Units:
    def __init__(self, dbu):
        self.dbu  = dbu
        self.grid = max(1, round(GRID_UM / dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box(self, box):
        return (f"({self.um(box.left)}, {self.um(box.bottom)}; "
                f"{self.um(box.right)}, {self.um(box.top)}) um")

    def size(self, box):
        return f"{self.um(box.width())} x {self.um(box.height())} um"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def listing(items, noun):
    shown = items[:MAX_LISTED]
    text  = "; ".join(shown)
    if len(items) > len(shown):
        text += f"; {len(items) - len(shown)} more {noun}"
    return text


# ----------------------------------------------------------------------------
# Derived layers
# ----------------------------------------------------------------------------
def derive(regions):
    activ    = regions["Activ.drawing"] + regions["Activ.filler"]
    gatpoly  = regions["GatPoly.drawing"] + regions["GatPoly.filler"]
    metal1   = regions["Metal1.drawing"] - regions["Metal1.slit"]
    res_mark = regions["PolyRes.drawing"] + regions["RES.drawing"]

    gates = ((gatpoly & activ) - res_mark).merged()

    # p+ substrate diffusion
    pplus = (regions["Activ.drawing"] & regions["pSD.drawing"])
    pplus = pplus - regions["NWell.drawing"] - regions["nSD.drawing"]
    pplus = pplus - regions["PWell.block"] - gatpoly

    # Pieces that touch only at a corner are kept apart, because a ring
    # closed through a single point does not conduct.
    ring  = (pplus & metal1).merged(True, 0)
    loose = (regions["Activ.drawing"] & metal1).merged(True, 0)

    return {
        "activ":    regions["Activ.drawing"],
        "psd":      regions["pSD.drawing"],
        "nsd":      regions["nSD.drawing"],
        "nwell":    regions["NWell.drawing"],
        "pwblock":  regions["PWell.block"],
        "gatpoly":  gatpoly,
        "metal1":   metal1,
        "cont":     regions["Cont.drawing"],
        "thick":    regions["ThickGateOx.drawing"],
        "gates":    gates,
        "ring":     ring,
        "loose":    loose,
    }


def cause(area, layers):
    lacking = [name for name, key in (("Activ", "activ"), ("pSD", "psd"),
                                      ("Metal1", "metal1"))
               if not (area - layers[key]).is_empty()]
    covering = [name for name, key in (("NWell", "nwell"), ("nSD", "nsd"),
                                       ("GatPoly", "gatpoly"),
                                       ("PWell.block", "pwblock"))
                if not (area & layers[key]).is_empty()]

    parts = []
    if lacking:
        parts.append("lacks " + ", ".join(lacking))
    if covering:
        parts.append("has " + ", ".join(covering) + " over it")
    return " and ".join(parts) if parts else "is not p+ active under Metal1"


def gates_outside(gates, area):
    return gates.interacting(gates - area)


def gate_list(gates, units):
    boxes = sorted((polygon.bbox() for polygon in gates.each()),
                   key=lambda box: (box.left, box.bottom))
    return listing([f"gate at {units.box(box)}" for box in boxes], "gates")


# ----------------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------------
def closed_rings(layers):
    gates = layers["gates"]
    rings = []
    for polygon in layers["ring"].each():
        for index in range(polygon.holes()):
            hole    = db.Polygon(list(polygon.each_point_hole(index)))
            area    = db.Region(hole)
            outside = gates_outside(gates, area)
            inside  = gates.count() - outside.count()
            if inside > 0:
                rings.append({"polygon": polygon, "hole": hole,
                              "outside": outside, "inside": inside})
    return rings


def side_strips(outer, inner):
    return {
        "left":   db.Box(outer.left,  inner.bottom, inner.left,  inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left,  outer.bottom, inner.right, inner.bottom),
        "top":    db.Box(inner.left,  inner.top,    inner.right, outer.top),
    }


def ring_contacts(ring, layers):
    body     = db.Region(ring["polygon"])
    contacts = layers["cont"].inside(body)
    outer    = ring["polygon"].bbox()
    inner    = ring["hole"].bbox()

    bare = []
    for side, strip in side_strips(outer, inner).items():
        if contacts.overlapping(db.Region(strip)).is_empty():
            bare.append((side, strip))
    return contacts.count(), bare


def pass_line(cell, ring, contacts, layers, units):
    outer = ring["polygon"].bbox()
    inner = ring["hole"].bbox()
    widths = [inner.left - outer.left, outer.right - inner.right,
              inner.bottom - outer.bottom, outer.top - inner.top]
    if min(widths) == max(widths):
        width = f"width {units.um(min(widths))} um"
    else:
        width = f"width {units.um(min(widths))} to {units.um(max(widths))} um"

    gates = layers["gates"]
    thick = gates.interacting(layers["thick"]).count()
    count = counted(gates.count(), "MOS gate")
    if thick:
        count += f" ({thick} thick-oxide)"

    return (f"PASS {cell}: closed p+ guard ring {units.size(outer)} at "
            f"{units.box(outer)}, {width}, {contacts} contacts, "
            f"encloses {count}")


# ----------------------------------------------------------------------------
# Gap search
# ----------------------------------------------------------------------------
def ring_width(ring, units):
    # Narrowest width of the largest piece, found by bisection on the grid;
    # a frame of this width stays inside every side of an uneven ring.
    largest = db.Region(max(ring.each(), key=lambda polygon: polygon.area()))
    extent  = largest.bbox()
    low     = 1
    high    = max(1, min(extent.width(), extent.height()) // units.grid)
    while low < high:
        middle = (low + high + 1) // 2
        narrow = largest.width_check(middle * units.grid, False, db.Metrics.Projection)
        if narrow.is_empty():
            low = middle
        else:
            high = middle - 1
    return low * units.grid


def side_name(box, outer):
    vertical   = [name for name, hit in (("left", box.left <= outer.left),
                                         ("right", box.right >= outer.right))
                  if hit]
    horizontal = [name for name, hit in (("bottom", box.bottom <= outer.bottom),
                                         ("top", box.top >= outer.top))
                  if hit]
    if len(vertical) == 1 and len(horizontal) == 1:
        corner = {"bottom": "lower", "top": "upper"}[horizontal[0]]
        return f"{corner}-{vertical[0]} corner"
    sides = vertical + horizontal
    if not sides:
        return "inner edge"
    if len(sides) == 1:
        return f"{sides[0]} side"
    return ", ".join(sides[:-1]) + " and " + sides[-1] + " sides"


def gap_report(cell, layers, units):
    ring  = layers["ring"]
    gates = layers["gates"]

    if ring.is_empty():
        loose = layers["loose"]
        if loose.is_empty():
            return f"FAIL {cell}: no p+ active under Metal1, so no guard ring"
        return (f"FAIL {cell}: no p+ active under Metal1; the Activ under "
                f"Metal1 at {units.box(loose.bbox())} {cause(loose, layers)}")

    outer  = ring.bbox()
    width  = ring_width(ring, units)
    inner  = outer.enlarged(-width, -width)
    hollow = not inner.empty() and inner.width() > 0 and inner.height() > 0
    if not hollow:
        return (f"FAIL {cell}: the p+ active under Metal1 at {units.box(outer)} "
                f"forms no ring around the {counted(gates.count(), 'MOS gate')}")

    outside = gates_outside(gates, db.Region(outer))
    if not outside.is_empty():
        return (f"FAIL {cell}: no p+ ring around every MOS gate; the p+ active "
                f"under Metal1 spans {units.box(outer)} and does not surround "
                f"{outside.count()} of {counted(gates.count(), 'MOS gate')}: "
                f"{gate_list(outside, units)}")

    # Every break reaches the outer edge of the frame, so pieces that stay
    # off it are reported only when nothing else is found.
    frame   = db.Region(outer) - db.Region(inner)
    missing = (frame - ring).merged()
    border  = db.Region(outer) - db.Region(outer.enlarged(-1, -1))
    gaps    = missing.interacting(border)
    if gaps.is_empty():
        gaps = missing
    if gaps.is_empty():
        raise CheckError(f"no break found in the open p+ ring at {units.box(outer)}")

    # Narrow breaks are listed first, as they are the hardest to see.
    pieces = sorted(gaps.each(), key=lambda polygon: polygon.area())
    texts  = []
    for polygon in pieces:
        box = polygon.bbox()
        texts.append(f"{side_name(box, outer)} at {units.box(box)} "
                     f"({units.size(box)}) {cause(db.Region(polygon), layers)}")

    return (f"FAIL {cell}: p+ guard ring {units.size(outer)} at "
            f"{units.box(outer)} is broken, {counted(len(texts), 'gap')}: "
            f"{listing(texts, 'gaps')}")


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
def judge(path, cell_name):
    layout = read_layout(path)
    cell   = pick_cell(layout, cell_name)
    units  = Units(layout.dbu)
    layers = derive(flat_layers(layout, cell))
    gates  = layers["gates"]

    if gates.is_empty():
        raise CheckError(f"cell {cell.name} has no MOS gate (GatPoly over Activ)")

    rings = closed_rings(layers)
    full  = [ring for ring in rings if ring["outside"].is_empty()]
    full.sort(key=lambda ring: ring["hole"].area())

    shortfalls = []
    for ring in full:
        contacts, bare = ring_contacts(ring, layers)
        if not bare:
            return EXIT_PASS, pass_line(cell.name, ring, contacts, layers, units)
        shortfalls.append((ring, bare))

    if shortfalls:
        ring, bare = shortfalls[0]
        sides = [f"{side} side {units.box(strip)}" for side, strip in bare]
        return EXIT_FAIL, (f"FAIL {cell.name}: p+ guard ring at "
                           f"{units.box(ring['polygon'].bbox())} has no "
                           f"contact on its {listing(sides, 'sides')}")

    if rings:
        ring = max(rings, key=lambda ring: ring["inside"])
        outside = ring["outside"]
        return EXIT_FAIL, (f"FAIL {cell.name}: p+ guard ring at "
                           f"{units.box(ring['polygon'].bbox())} encloses "
                           f"{ring['inside']} of {counted(gates.count(), 'MOS gate')}, "
                           f"outside it: {gate_list(outside, units)}")

    return EXIT_FAIL, gap_report(cell.name, layers, units)


def main():
    parser = LineParser(description="closed p+ guard ring check")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        status, line = judge(arguments.gds, arguments.cell)
    except CheckError as error:
        status, line = EXIT_ERROR, f"ERROR {error}"
    except Exception as error:
        status, line = EXIT_ERROR, f"ERROR check crashed ({type(error).__name__}: {error})"

    print(f"guard_ring: {line}")
    return status


if __name__ == "__main__":
    sys.exit(main())
