"""Simple 1:N MOS current mirror."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.cell import Cell, Port, label, register
from henlay.devices import mirror, mos, ring
from henlay.devices.netlist import Mos


@dataclass(frozen=True)
class Params:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.5
    units: int = 2
    ratio: int = 1
    dummies: bool = True
    current: float = 0.0      # reference current, uA; 0 takes the bench's J x W/L
    ring: str = "none"        # enclosing guard ring: none, substrate or nwell (pmos)


@register
class MirrorSimple(Cell):
    name = "mirror_simple"
    Params = Params
    about = "1:N MOS current mirror in one mirror-symmetric row"

    def check(self, params: Params) -> None:
        mirror.check(params)
        mos.check_row(self.row(params))

    def ports(self, params: Params) -> list:
        return [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2")] + \
            mirror.supply_ports(params)

    def schematic(self, params: Params) -> list:
        model = mos.MODELS[params.type]
        net = mirror.rail(params)
        devices = [
            Mos("MR", model, "IN", "IN", net, net, params.w, params.l, 2 * params.units),
            Mos("MO", model, "OUT", "IN", net, net, params.w, params.l,
                2 * params.units * params.ratio),
        ]
        if params.dummies:
            devices += [Mos(name, model, net, net, net, net, params.w, params.l, 1)
                        for name in mos.DUMMIES]
        return devices

    def groups(self, params: Params) -> dict:
        return {"ref_vs_out": ["MR", "MO"]}

    def row(self, params: Params) -> mos.Row:
        return mirror.row(params, "IN", "IN", "OUT")

    def draw(self, top: kdb.Cell, params: Params):
        drawn = mos.draw_row(top, self.row(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
