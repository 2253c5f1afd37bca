"""Common-centroid MOS pair."""

from __future__ import annotations

import klayout.db as kdb

from henlay.cell import Cell, Drawn, label, register
from henlay.devices import columns, mos, pair, ring
from henlay.devices.columns import COLUMN_SPACE
from henlay.devices.mos import Device

ROW_GAP = 400               # between the two rows' gate buses
DUMMIES_TOP = ("DUML2", "DUMR2")


def arrangement(params: pair.Params) -> tuple:
    """Device per finger of the lower and the upper row: the upper row swaps A and B,
    so A and B share one centroid in x and in y."""
    if params.units == 1:
        lower = ["A", "B"]
    else:
        lower = pair.unit_pattern(params.units // 2)
    upper = ["B" if letter == "A" else "A" for letter in lower]
    level = params.units == 1
    return pair.fingers_of(lower, level), pair.fingers_of(upper, level)


@register
class PairCentroid(Cell):
    name = "pair_centroid"
    Params = pair.Params
    about = "matched MOS pair A and B with a common source, cross-coupled over two rows"

    def check(self, params: pair.Params) -> None:
        pair.check(params)
        if params.units > 1 and params.units % 2:
            raise ValueError(f"units = {params.units}: two rows of a unit count above 1 "
                             f"hold half the units each; use 1 or an even count")
        for item in self.rows(params):
            mos.check_row(item)

    def ports(self, params: pair.Params) -> list:
        return pair.ports(params)

    def rows(self, params: pair.Params) -> list:
        lower, upper = arrangement(params)
        return [pair.row(params, [lower]), pair.row(params, [upper], DUMMIES_TOP)]

    def schematic(self, params: pair.Params) -> list:
        return pair.devices(params) + pair.dummies(params, self.rows(params))

    def groups(self, params: pair.Params) -> dict:
        return {"a_vs_b": ["MA", "MB"]}

    def draw(self, top: kdb.Cell, params: pair.Params):
        layout = top.layout()
        lower_row, upper_row = self.rows(params)

        # Draw each row in its own cell, then place the upper one mirrored above.
        parts = []
        for index, item in enumerate((lower_row, upper_row)):
            child = layout.create_cell(f"{top.name}_row{index + 1}")
            parts.append((child, mos.draw_row(child, item)))
        (lower_cell, lower), (upper_cell, upper) = parts
        shift = lower.bbox.top + ROW_GAP + upper.bbox.top
        flip = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, shift))
        top.insert(kdb.CellInstArray(lower_cell.cell_index(), kdb.Trans()))
        top.insert(kdb.CellInstArray(upper_cell.cell_index(), flip))
        top.flatten(True)
        upper_buses = {net: (metal, box.transformed(flip)) for net, (metal, box) in upper.buses.items()}

        # Join each net of the two rows by a Metal1 column at the side.
        current = pair.drain_ua(params) / 1000
        inner_left = min(lower.bbox.left, 0)
        inner_right = lower.bbox.right
        left = ["GA", "S", "DA", pair.bulk(params)]
        # Give both drains' columns a rail column beyond them: the bulk on the left, VSS
        # (the substrate of a pmos pair) on the right.
        right = ["GB", "S", "DB", "VSS"]
        currents = {"S": 2 * current, "DA": current, "DB": current}
        extent = kdb.Box(lower.bbox)
        extent += upper.bbox.transformed(flip)
        edge = {"left": inner_left, "right": inner_right}
        for side, nets in (("left", left), ("right", right)):
            for net in nets:
                width = columns.width(currents.get(net, 0.0))
                if side == "left":
                    x1 = edge["left"] - COLUMN_SPACE
                    x0 = x1 - width
                    edge["left"] = x0
                else:
                    x0 = edge["right"] + COLUMN_SPACE
                    x1 = x0 + width
                    edge["right"] = x1
                box = columns.join(top, [lower.buses[net], upper_buses[net]], x0, x1, side,
                                   columns.cuts(currents.get(net, 0.0)))
                extent += box
                if net == "S" and side == "left":
                    source_column = box

        # Feed S at the mirror line, so that both rows see the same source wiring and
        # A and B, swapped between the rows, see the same sum of it.
        buses = dict(lower.buses)
        buses["S"] = ("Metal2", columns.tap(top, source_column, shift // 2))
        devices = merge(lower.devices, upper.devices)
        drawn = Drawn(devices, buses, extent)
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, buses)
            drawn.bbox = top.bbox()
        return drawn


def merge(*groups) -> list:
    """Devices of several rows as one list, fingers added up by name."""
    found = {}
    for devices in groups:
        for device in devices:
            if device.name not in found:
                found[device.name] = Device(device.name, device.d, device.g, device.s)
            found[device.name].fingers += device.fingers
            found[device.name].xs += device.xs
    return list(found.values())
