"""Substrate guard ring."""

from __future__ import annotations

import klayout.db as kdb

from henlay.cell import Cell, label, register
from henlay.devices import ring_cell

KIND = "substrate"


@register
class RingSubstrate(Cell):
    name = "ring_substrate"
    Params = ring_cell.Params
    about = "closed ptap ring (Activ under pSD, Cont chain, Metal1) around an inner box"
    ring = True

    def check(self, params: ring_cell.Params) -> None:
        ring_cell.check(params)

    def ports(self, params: ring_cell.Params) -> list:
        return [ring_cell.port(KIND)]

    def schematic(self, params: ring_cell.Params) -> list:
        return []

    def groups(self, params: ring_cell.Params) -> dict:
        return {}

    def ring_kind(self, params: ring_cell.Params) -> str:
        return KIND

    def draw(self, top: kdb.Cell, params: ring_cell.Params):
        drawn = ring_cell.draw(top, params, KIND)
        label(top, drawn, self.ports(params))
        return drawn
