"""npn13G2 current mirror."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay import kit
from henlay.cell import Cell, Port, label, register
from henlay.devices import bipolar, mirror, npn, ring
from henlay.devices.netlist import Npn


@dataclass(frozen=True)
class Params:
    nx: int = 1               # emitters of each device
    units: int = 2            # reference devices
    ratio: int = 1            # output devices a reference device
    dummies: bool = True
    current: float = 0.0      # reference current, uA; 0 takes 10 uA an emitter
    ring: str = "none"        # enclosing guard ring: none or substrate


def reference_ua(params: Params) -> float:
    """The reference current: the parameter, or 10 uA an emitter."""
    if params.current:
        return float(params.current)
    return bipolar.EMITTER_UA * params.nx * params.units


@register
class NpnMirror(Cell):
    name = "npn_mirror"
    Params = Params
    about = "1:N npn13G2 current mirror in one mirror-symmetric row"
    parasitics = "c"
    devices = "hbt"

    def check(self, params: Params) -> None:
        for key, value, high in (("units", params.units, bipolar.MAX_UNITS),
                                 ("ratio", params.ratio, mirror.MAX_RATIO)):
            if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= high:
                raise ValueError(f"{key} = {value!r}: must be an integer from 1 to {high}")
        bipolar.check_common(params)
        mirror.arrangement(params)
        row = self.row(params)
        npn.check_current(row)
        reference = reference_ua(params) / 1000
        bipolar.rail_limit(row, reference * (1 + params.ratio))

    def kit_variants(self, params: Params) -> list:
        return [kit.npn13g2(params.nx)]

    def ports(self, params: Params) -> list:
        return [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2"), bipolar.vss()]

    def schematic(self, params: Params) -> list:
        found = [Npn("QR", "npn13G2", "IN", "IN", "VSS", "VSS", params.nx, params.units),
                 Npn("QO", "npn13G2", "OUT", "IN", "VSS", "VSS", params.nx,
                     params.units * params.ratio)]
        return found

    def groups(self, params: Params) -> dict:
        return {"ref_vs_out": ["QR", "QO"]}

    def row(self, params: Params) -> npn.Row:
        places = ["QR" if unit == "R" else "QO" for unit in mirror.arrangement(params)]
        reference = reference_ua(params) / 1000
        return npn.Row(nx=params.nx, devices=bipolar.dummy_places(params, places),
                       nets={"QR": ("IN", "IN", "VSS"), "QO": ("OUT", "IN", "VSS")},
                       above=["OUT"], below=["IN"],
                       currents={"IN": reference, "OUT": reference * params.ratio},
                       collector_ma=reference / params.units)

    def draw(self, top: kdb.Cell, params: Params):
        drawn = npn.draw(top, self.row(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
