"""Boxes, Via1 stacks, labels: the only drawing help the cells use. Lengths in nm."""

from __future__ import annotations

import klayout.db as kdb

from henlay.tech import LAYERS, rule


def layer(ly: kdb.Layout, name: str) -> int:
    lay, dt = LAYERS[name]
    return ly.layer(lay, dt)


def box(cell: kdb.Cell, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {name} box ({x0}, {y0}, {x1}, {y1})")
    b = kdb.Box(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def via1(cell: kdb.Cell, x: int, y: int) -> None:
    """A Via1 centred at (x, y) with Metal1 and Metal2 pads that meet V1.c1 and M2.c1
    in every direction, so the pad is legal wherever a wire leaves it."""
    h = rule("V1.a") // 2
    e1 = rule("V1.c1")
    e2 = rule("M2.c1")
    box(cell, "Via1", x - h, y - h, x + h, y + h)
    box(cell, "Metal1", x - h - e1, y - h - e1, x + h + e1, y + h + e1)
    box(cell, "Metal2", x - h - e2, y - h - e2, x + h + e2, y + h + e2)


def pin(cell: kdb.Cell, metal: str, net: str, b: kdb.Box) -> None:
    """Port: the whole shape on the metal's pin layer and its name on the text layer."""
    ly = cell.layout()
    cell.shapes(layer(ly, metal + ".pin")).insert(b)
    cell.shapes(layer(ly, metal + ".text")).insert(kdb.Text(net, kdb.Trans(b.center())))
