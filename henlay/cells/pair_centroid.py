"""Common-centroid MOS pair."""

from __future__ import annotations

import klayout.db as kdb

from henlay import geom
from henlay.cell import Cell, Drawn, label, register
from henlay.devices import mos, pair, ring
from henlay.devices.mos import Device
from henlay.tech import DC_LIMITS, rule, up

ROW_GAP = 400               # between the two rows' gate buses
COLUMN_SPACE = 400          # between joining columns, and from the rows
CUT_PAIR = 2 * rule("V1.a") + rule("V1.b")
COLUMN_W = CUT_PAIR + 2 * rule("V1.c")          # two cuts side by side: 620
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
                width = max(COLUMN_W, up(currents.get(net, 0.0) / DC_LIMITS["Metal1"] * 1000))
                if side == "left":
                    x1 = edge["left"] - COLUMN_SPACE
                    x0 = x1 - width
                    edge["left"] = x0
                else:
                    x0 = edge["right"] + COLUMN_SPACE
                    x1 = x0 + width
                    edge["right"] = x1
                box = join(top, lower.buses[net], upper_buses[net], x0, x1, side)
                extent += box
                if net == "S" and side == "left":
                    source_column = box

        # Feed S at the mirror line, so that both rows see the same source wiring and
        # A and B, swapped between the rows, see the same sum of it.
        buses = dict(lower.buses)
        buses["S"] = ("Metal2", tap(top, source_column, shift // 2))
        devices = merge(lower.devices, upper.devices)
        drawn = Drawn(devices, buses, extent)
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, buses)
            drawn.bbox = top.bbox()
        return drawn


def join(top: kdb.Cell, first: tuple, second: tuple, x0: int, x1: int, side: str) -> kdb.Box:
    """A Metal1 column from x0 to x1 joining two shapes of one net: Metal1 strips meet it
    directly, Metal2 buses are stretched to it and take two Via1 cuts."""
    (metal, one), (_, two) = first, second
    ys = []
    for shape in (one, two):
        middle = (shape.bottom + shape.top) // 2 // 5 * 5
        ys.append(middle)
        if metal == "Metal1":
            if side == "left":
                geom.box(top, "Metal1", x0, shape.bottom, shape.left, shape.top)
            else:
                geom.box(top, "Metal1", shape.right, shape.bottom, x1, shape.top)
            continue
        # Stretch the bus past the column by the Metal2 end cap of a cut.
        reach = rule("M2.c1") - rule("V1.c")
        if side == "left":
            geom.box(top, "Metal2", x0 - reach, shape.bottom, shape.left + 1, shape.top)
        else:
            geom.box(top, "Metal2", shape.right - 1, shape.bottom, x1 + reach, shape.top)
        half = rule("V1.a") // 2
        first_cut = x0 + rule("V1.c")
        for cut in (first_cut, first_cut + rule("V1.a") + rule("V1.b")):
            geom.box(top, "Via1", cut, middle - half, cut + rule("V1.a"), middle + half)
    low, high = min(ys), max(ys)
    cap = rule("V1.a") // 2 + rule("V1.c1")
    if metal == "Metal1":
        low, high = min(one.bottom, two.bottom), max(one.top, two.top)
        cap = 0
    return geom.box(top, "Metal1", x0, low - cap, x1, high + cap)


def tap(top: kdb.Cell, column: kdb.Box, y: int) -> kdb.Box:
    """A Metal2 pad with two Via1 cuts across a Metal1 column at height y."""
    y = y // 5 * 5
    half = rule("V1.a") // 2
    first_cut = column.left + rule("V1.c")
    for cut in (first_cut, first_cut + rule("V1.a") + rule("V1.b")):
        geom.box(top, "Via1", cut, y - half, cut + rule("V1.a"), y + half)
    reach = rule("M2.c1") - rule("V1.c")
    return geom.box(top, "Metal2", column.left - reach, y - half - rule("M2.c1"),
                    column.right + reach, y + half + rule("M2.c1"))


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
