#!/usr/bin/env python3
# ============================================================================
# guard_ring_cases.py  test layouts for the guard ring check
# ============================================================================

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

DBU        = 0.001
TOP        = "tia_case"
KIT_TABLE  = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

RING_OUTER = (0.0, 0.0, 20.0, 14.0)
RING_WIDTH = 1.0
SD_MARGIN  = 0.3
CONT_SIZE  = 0.16
CONT_PITCH = 0.5

NMOS_SITES = ((4.0, 5.0), (11.0, 5.0))


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------
def kit_layers():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_TABLE
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name   = entry.findtext("name")
        source = entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            table[name] = (int(number), int(datatype))
    return table


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def grown(area, margin):
    return area.sized(round(margin / DBU))


class Drawing:
    def __init__(self, table):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.table = table
        self.top = self.layout.create_cell(TOP)

    def layer(self, name):
        number, datatype = self.table[name]
        return self.layout.layer(number, datatype)

    def put(self, cell, name, shape):
        cell.shapes(self.layer(name)).insert(shape)

    def save(self, path):
        self.layout.write(str(path))


def nmos_cell(drawing):
    cell = drawing.layout.create_cell("nmos")
    drawing.put(cell, "Activ.drawing",   box(0.0, 0.0, 3.0, 2.0))
    drawing.put(cell, "nSD.drawing",     box(-SD_MARGIN, -SD_MARGIN, 3.0 + SD_MARGIN, 2.0 + SD_MARGIN))
    drawing.put(cell, "GatPoly.drawing", box(1.4, -0.4, 1.6, 2.4))
    return cell


def place_nmos(drawing):
    cell = nmos_cell(drawing)
    for x, y in NMOS_SITES:
        offset = db.Trans(round(x / DBU), round(y / DBU))
        drawing.top.insert(db.CellInstArray(cell.cell_index(), offset))


def contacts(outer, inner, bare_sides):
    centres = {
        "bottom": [(x, (outer.bottom + inner.bottom) / 2) for x in span(outer.left, outer.right)],
        "top":    [(x, (outer.top + inner.top) / 2) for x in span(outer.left, outer.right)],
        "left":   [((outer.left + inner.left) / 2, y) for y in span(inner.bottom, inner.top)],
        "right":  [((outer.right + inner.right) / 2, y) for y in span(inner.bottom, inner.top)],
    }
    half = round(CONT_SIZE / DBU / 2)
    area = db.Region()
    for side, points in centres.items():
        if side in bare_sides:
            continue
        for x, y in points:
            area.insert(db.Box(round(x) - half, round(y) - half, round(x) + half, round(y) + half))
    return area


def span(low, high):
    pitch = round(CONT_PITCH / DBU)
    return list(range(low + pitch, high - pitch + 1, pitch))


def guard_ring(drawing, implant="pSD.drawing", activ_cuts=(), metal_cuts=(),
               bare_sides=(), extent=RING_OUTER):
    outer = box(*extent)
    inner = outer.enlarged(-round(RING_WIDTH / DBU), -round(RING_WIDTH / DBU))
    frame = db.Region(outer) - db.Region(inner)

    activ = frame - db.Region([box(*cut) for cut in activ_cuts])
    metal = frame - db.Region([box(*cut) for cut in metal_cuts])
    cuts  = contacts(outer, inner, bare_sides) & activ & metal

    implant_frame = grown(db.Region(outer), SD_MARGIN) - grown(db.Region(inner), -SD_MARGIN)
    for name, area in (("Activ.drawing", activ), ("Metal1.drawing", metal),
                       ("Cont.drawing", cuts), (implant, implant_frame)):
        drawing.top.shapes(drawing.layer(name)).insert(area)


def probe_gate(drawing, x):
    drawing.put(drawing.top, "Activ.drawing",   box(x, 5.0, x + 1.0, 7.0))
    drawing.put(drawing.top, "GatPoly.drawing", box(x, 4.6, x + 1.0, 7.4))


def side_ring(drawing, left):
    # A small closed ring around one probe gate, beside the main ring
    guard_ring(drawing, extent=(left, 3.0, left + 6.0, 9.0))
    probe_gate(drawing, left + 2.5)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def closed(drawing):
    guard_ring(drawing)
    place_nmos(drawing)


def grid_gap(drawing):
    guard_ring(drawing, activ_cuts=[(10.0, -0.5, 10.005, 1.5)])
    place_nmos(drawing)


def metal_gap(drawing):
    guard_ring(drawing, metal_cuts=[(8.0, 12.5, 11.0, 14.5)])
    place_nmos(drawing)


def nplus_ring(drawing):
    guard_ring(drawing, implant="nSD.drawing")
    place_nmos(drawing)


def nwell_ring(drawing):
    guard_ring(drawing)
    place_nmos(drawing)
    drawing.put(drawing.top, "NWell.drawing", box(-1.0, -1.0, 21.0, 15.0))


def gate_inside(drawing):
    # The probe gate ends on the inner edge of the ring, the last position
    # that is still enclosed.
    guard_ring(drawing)
    place_nmos(drawing)
    probe_gate(drawing, 18.0)


def gate_outside(drawing):
    # The same probe gate starts on the outer edge of the ring, the first
    # position clear of it on the outside.
    guard_ring(drawing)
    place_nmos(drawing)
    probe_gate(drawing, 20.0)


def poly_across(drawing):
    guard_ring(drawing)
    place_nmos(drawing)
    drawing.put(drawing.top, "GatPoly.drawing", box(-0.5, 9.0, 4.0, 9.2))


def bare_side(drawing):
    guard_ring(drawing, bare_sides=("left",))
    place_nmos(drawing)


def two_rings_right(drawing):
    # Two closed rings, each leaving gates outside: the main ring around the
    # two NMOS gates and a small one around a third gate to its right
    guard_ring(drawing)
    place_nmos(drawing)
    side_ring(drawing, 22.0)


def two_rings_left(drawing):
    # The same two rings with the small one to the left of the main ring
    guard_ring(drawing)
    place_nmos(drawing)
    side_ring(drawing, -8.0)


def no_gates(drawing):
    guard_ring(drawing)


CASES = {
    "closed":          closed,
    "grid_gap":        grid_gap,
    "metal_gap":       metal_gap,
    "nplus_ring":      nplus_ring,
    "nwell_ring":      nwell_ring,
    "gate_inside":     gate_inside,
    "gate_outside":    gate_outside,
    "poly_across":     poly_across,
    "bare_side":       bare_side,
    "two_rings_right": two_rings_right,
    "two_rings_left":  two_rings_left,
    "no_gates":        no_gates,
}


# ----------------------------------------------------------------------------
# Damaged inputs
# ----------------------------------------------------------------------------
def damaged(folder):
    (folder / "garbled.gds").write_text("this is no GDSII stream\n")
    (folder / "empty.gds").write_bytes(b"")

    stream = (folder / "closed.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(stream[: len(stream) // 2])

    bare = db.Layout()
    bare.dbu = DBU
    bare.write(str(folder / "no_cell.gds"))


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/test/guard_ring")
    folder.mkdir(parents=True, exist_ok=True)
    table = kit_layers()

    for name, draw in CASES.items():
        drawing = Drawing(table)
        draw(drawing)
        drawing.save(folder / f"{name}.gds")

    damaged(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
