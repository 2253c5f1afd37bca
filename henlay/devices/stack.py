"""Stacked MOS rows."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.cell import Drawn
from henlay.devices import columns, mos
from henlay.devices.columns import COLUMN_SPACE

ROW_GAP = 400               # between two rows' outermost shapes


@dataclass
class Level:
    """One row of a stack; a flipped row has its tie on top and its gate buses below."""
    row: mos.Row
    flipped: bool = False


def draw(top: kdb.Cell, levels: list, currents: dict, left: list, right: list) -> tuple:
    """Draw the rows bottom to top, centred on the first, and join each net that more
    than one row holds by a Metal1 column at a side: `left` and `right` name the nets of
    each side from the rows outwards. Return (Drawn, shapes), where shapes maps a net to
    its shape in each row that holds it, bottom to top."""
    layout = top.layout()
    placed, shapes = [], {}
    centre, y = None, 0
    for index, level in enumerate(levels):
        child = layout.create_cell(f"{top.name}_row{index + 1}")
        drawn = mos.draw_row(child, level.row)
        box = drawn.bbox
        middle = (box.left + box.right) // 2 // 5 * 5
        centre = middle if centre is None else centre
        dx = centre - middle
        if level.flipped:
            trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(dx, y + box.top))
        else:
            trans = kdb.Trans(kdb.Vector(dx, y - box.bottom))
        top.insert(kdb.CellInstArray(child.cell_index(), trans))
        moved = box.transformed(trans)
        y = moved.top + ROW_GAP
        placed.append((drawn, trans, moved))
        for net, (metal, shape) in drawn.buses.items():
            shapes.setdefault(net, []).append((metal, shape.transformed(trans)))
    top.flatten(True)

    # Run each side's columns outward from the rows.
    extent = kdb.Box()
    for _, _, moved in placed:
        extent += moved
    edges = {"left": extent.left, "right": extent.right}
    for side, nets in (("left", left), ("right", right)):
        for net in nets:
            found = shapes.get(net, [])
            if len(found) < 2:
                raise ValueError(f"a column joins {net}, which only {len(found)} row holds")
            size = columns.width(currents.get(net, 0.0))
            if side == "left":
                x1 = edges["left"] - COLUMN_SPACE
                x0 = x1 - size
                edges["left"] = x0
            else:
                x0 = edges["right"] + COLUMN_SPACE
                x1 = x0 + size
                edges["right"] = x1
            extent += columns.join(top, found, x0, x1, side,
                                   columns.cuts(currents.get(net, 0.0)))
    devices = []
    for drawn, trans, _ in placed:
        for device in drawn.devices:
            devices.append(mos.Device(device.name, device.d, device.g, device.s, device.fingers,
                                      [x + trans.disp.x for x in device.xs]))
    return Drawn(devices, {}, top.bbox()), shapes
