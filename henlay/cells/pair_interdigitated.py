"""Interdigitated MOS pair."""

from __future__ import annotations

import klayout.db as kdb

from henlay.cell import Cell, label, register
from henlay.devices import mos, pair, ring, split_row

# Heads of B lie below the row, those of A above: each side is the other's mirror.
BELOW = {"MB"}


def arrangement(params: pair.Params) -> list:
    """Device per finger of each island of the row."""
    return [pair.fingers_of(island, finger_level=True) for island in pair.blocks(params.units)]


@register
class PairInterdigitated(Cell):
    name = "pair_interdigitated"
    Params = pair.Params
    about = "matched MOS pair A and B with a common source, in one mirror-symmetric row"

    def check(self, params: pair.Params) -> None:
        pair.check(params)
        split_row.check(self.row(params), BELOW)

    def ports(self, params: pair.Params) -> list:
        return pair.ports(params)

    def row(self, params: pair.Params) -> mos.Row:
        return pair.row(params, arrangement(params))

    def schematic(self, params: pair.Params) -> list:
        return pair.devices(params) + pair.dummies(params, [self.row(params)])

    def groups(self, params: pair.Params) -> dict:
        return {"a_vs_b": ["MA", "MB"]}

    def draw(self, top: kdb.Cell, params: pair.Params):
        drawn = split_row.draw(top, self.row(params), BELOW)
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
