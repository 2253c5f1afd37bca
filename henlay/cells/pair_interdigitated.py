"""Interdigitated MOS pair."""

from __future__ import annotations

import klayout.db as kdb

from henlay.cell import Cell, label, register
from henlay.devices import mos, pair, ring


def arrangement(params: pair.Params) -> list:
    """Device per finger, ABBA ABBA ... finger by finger. Every source region then lies
    between one A and one B finger, so both devices see the same source wiring."""
    return pair.fingers_of(pair.unit_pattern(2 * params.units), finger_level=True)


@register
class PairInterdigitated(Cell):
    name = "pair_interdigitated"
    Params = pair.Params
    about = "matched MOS pair A and B with a common source, in one mirror-symmetric row"

    def check(self, params: pair.Params) -> None:
        pair.check(params)
        mos.rate(self.row(params))

    def ports(self, params: pair.Params) -> list:
        return pair.ports(params)

    def row(self, params: pair.Params) -> mos.Row:
        return pair.row(params, arrangement(params))

    def schematic(self, params: pair.Params) -> list:
        return pair.devices(params) + pair.dummies(params, [self.row(params)])

    def groups(self, params: pair.Params) -> dict:
        return {"a_vs_b": ["MA", "MB"]}

    def draw(self, top: kdb.Cell, params: pair.Params):
        drawn = mos.draw_row(top, self.row(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
