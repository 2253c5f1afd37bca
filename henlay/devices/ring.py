"""Guard ring drawer."""

from __future__ import annotations

import klayout.db as kdb

from henlay import geom
from henlay.devices.mos import contact_row
from henlay.tech import rule

KINDS = ("substrate", "nwell")
NETS = {"substrate": "VSS", "nwell": "VDD"}
CONT = rule("Cnt.a")
# Contact chain spacing, centre to centre: at least Cnt.a + Cnt.b, and at most one
# contact plus the chain's pitch, so that no gap passes Cnt.a + Cnt.b. 5 nm is kept
# on each side for the grid.
LEAST_STEP = CONT + rule("Cnt.b") + 5
MOST_STEP = CONT + CONT + rule("Cnt.b") - 5
# More than four parallel chains would form contact arrays that need Cnt.b1.
MOST_CHAINS = 4
# Space from a cell's own extent to the ring's inner Activ edge.
GAP = 1000


def check_choice(choice, device_type: str) -> None:
    """Refuse an enclosing ring that the cell can't tie, naming the parameter."""
    if choice not in ("none",) + KINDS:
        raise ValueError(f"ring = {choice!r}: must be none, substrate or nwell")
    if choice == "nwell" and device_type != "pmos":
        raise ValueError("ring = nwell: an nmos cell has no well net to tie an n-well ring "
                         "to; use substrate")


def kind_of(choice: str) -> str:
    return "" if choice == "none" else choice


def steps(length: int) -> int:
    """Intervals of a chain side of this centre-to-centre length, or 0 if none fits."""
    for count in range(max(1, length // MOST_STEP), length // LEAST_STEP + 1):
        if LEAST_STEP * count <= length <= MOST_STEP * count:
            return count
    return 0


def check(inner: kdb.Box, width: int) -> None:
    """Refuse a ring whose contact chain can't be drawn, naming the parameter."""
    least = CONT + 2 * rule("Cnt.c")
    if width < least:
        raise ValueError(f"ring_width = {width / 1000} um is below {least / 1000} um: "
                         f"rules Cnt.a + 2 x Cnt.c, one contact across the ring")
    for offset in offsets(width):
        for name, side in (("inner_width", inner.width()), ("inner_height", inner.height())):
            length = side + 2 * (width - offset)
            if not steps(length):
                raise ValueError(f"{name} = {side / 1000} um: no contact chain of "
                                 f"{LEAST_STEP / 1000} to {MOST_STEP / 1000} um steps "
                                 f"fits a {length / 1000} um side")


def offsets(width: int) -> list:
    """Distance of each chain's contact centres from the ring's outer edge."""
    count = min(len(contact_row(0, width)), MOST_CHAINS)
    pitch = CONT + rule("Cnt.b")
    first = (width - (count - 1) * pitch) // 2 // 5 * 5
    return [first + index * pitch for index in range(count)]


def draw(cell: kdb.Cell, inner: kdb.Box, width: int, kind: str) -> kdb.Box:
    """Draw a closed tie ring of this width around the inner box (its hole's Activ
    edge); return the ring's Metal1 outer box."""
    if kind not in KINDS:
        raise ValueError(f"ring = {kind!r}: must be one of {KINDS}")
    check(inner, width)
    outer = kdb.Box(inner.left - width, inner.bottom - width, inner.right + width,
                    inner.top + width)

    # Draw Activ and Metal1 as four sides.
    for layer in ("Activ", "Metal1"):
        annulus(cell, layer, outer, width)

    # Add the implant or the well on both edges.
    if kind == "substrate":
        grow = rule("pSD.c1") + 20
        annulus(cell, "pSD", outer.enlarged(grow, grow), width + 2 * grow)
    else:
        grow = rule("NW.e")
        annulus(cell, "NWell", outer.enlarged(grow, grow), width + 2 * grow)

    # Place each contact chain on its own rectangle.
    half = CONT // 2
    for offset in offsets(width):
        box = outer.enlarged(-offset, -offset)
        points = []
        for start, end in ((box.p1, kdb.Point(box.right, box.bottom)),
                           (kdb.Point(box.right, box.bottom), box.p2),
                           (box.p2, kdb.Point(box.left, box.top)),
                           (kdb.Point(box.left, box.top), box.p1)):
            length = abs(end.x - start.x) + abs(end.y - start.y)
            count = steps(length)
            for index in range(count):
                x = start.x + (end.x - start.x) * index // count // 5 * 5
                y = start.y + (end.y - start.y) * index // count // 5 * 5
                points.append((x, y))
        for x, y in points:
            geom.box(cell, "Cont", x - half, y - half, x + half, y + half)
    return outer


def annulus(cell: kdb.Cell, layer: str, outer: kdb.Box, width: int) -> None:
    geom.box(cell, layer, outer.left, outer.bottom, outer.right, outer.bottom + width)
    geom.box(cell, layer, outer.left, outer.top - width, outer.right, outer.top)
    geom.box(cell, layer, outer.left, outer.bottom + width, outer.left + width,
             outer.top - width)
    geom.box(cell, layer, outer.right - width, outer.bottom + width, outer.right,
             outer.top - width)


def enclose(cell: kdb.Cell, kind: str, buses: dict, width: int = 500) -> kdb.Box:
    """Draw a ring around everything in the cell and strap it to the cell's net of its
    kind (VSS for a substrate ring, VDD for an n-well ring). Return the ring's outer box."""
    net = NETS[kind]
    if net not in buses:
        raise ValueError(f"ring = {kind}: the cell has no {net} net to tie the ring to")
    extent = cell.bbox()
    inner = kdb.Box(extent.left - GAP, extent.bottom - GAP, extent.right + GAP,
                    extent.top + GAP)
    inner = kdb.Box(inner.left // 5 * 5, inner.bottom // 5 * 5, -(-inner.right // 5) * 5,
                    -(-inner.top // 5) * 5)
    outer = draw(cell, inner, width, kind)

    # Strap the ring to the net: down from a substrate tie, left from a well tie.
    metal, shape = buses[net]
    if metal != "Metal1":
        raise ValueError(f"ring = {kind}: the {net} shape is on {metal}, not Metal1")
    if kind == "substrate":
        middle = (shape.left + shape.right) // 2 // 5 * 5
        half = min(shape.width() // 2, 500) // 5 * 5
        geom.box(cell, "Metal1", middle - half, inner.bottom, middle + half, shape.top)
    else:
        geom.box(cell, "Metal1", inner.left, shape.bottom, shape.right, shape.top)
    return outer
