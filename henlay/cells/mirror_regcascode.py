"""Regulated-cascode MOS current mirror."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.cell import Cell, Port, label, register
from henlay.devices import mirror, mos, ring, stack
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
    cascode_w: float = 1.0
    cascode_l: float = 0.5
    amplifier_w: float = 1.0
    amplifier_l: float = 0.5


def bias_ua(params: Params) -> float:
    """The amplifier's rated current: the reference's current density in its two
    fingers, so that it holds the output mirror's drain at V(IN)."""
    return mirror.reference_ua(params) * (params.amplifier_w / params.amplifier_l) / (
        params.units * params.w / params.l)


def amplifier_row(params: Params) -> mos.Row:
    """The amplifier: two fingers sharing the IBIAS drain, sources on the rail."""
    net = mirror.rail(params)
    fingers, regions = ["MA", "MA"], [net, "IBIAS", net]
    if params.dummies:
        fingers, regions = [""] + fingers + [""], [net] + regions + [net]
    current = bias_ua(params) / 1000
    return mos.Row(kind=params.type, w=params.amplifier_w, l=params.amplifier_l,
                   fingers=fingers, regions=regions, gates={"MA": "NO"},
                   devices={"MA": ("IBIAS", net)}, rail=net,
                   substrate="VSS" if params.type == "pmos" else "",
                   currents={"IBIAS": current, net: current}, finger_ma=current / 2,
                   dummy_names=("DUML3", "DUMR3") if params.dummies else ())


@register
class MirrorRegcascode(Cell):
    name = "mirror_regcascode"
    Params = Params
    about = "1:N MOS current mirror whose output cascode is held by a local amplifier"

    def check(self, params: Params) -> None:
        mirror.check(params)
        for names in (("cascode_w", "cascode_l"), ("amplifier_w", "amplifier_l")):
            mos.check_mos(getattr(params, names[0]), getattr(params, names[1]), params.type,
                          names)
        for level in self.levels(params):
            mos.check_row(level.row)

    def ports(self, params: Params) -> list:
        return [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2"),
                Port("IBIAS", "in", "Metal2")] + mirror.supply_ports(params)

    def schematic(self, params: Params) -> list:
        model = mos.MODELS[params.type]
        net = mirror.rail(params)
        out = 2 * params.units * params.ratio
        devices = [
            Mos("MR", model, "IN", "IN", net, net, params.w, params.l, 2 * params.units),
            Mos("MO", model, "NO", "IN", net, net, params.w, params.l, out),
            Mos("MCO", model, "OUT", "IBIAS", "NO", net, params.cascode_w, params.cascode_l,
                out),
            Mos("MA", model, "IBIAS", "NO", net, net, params.amplifier_w, params.amplifier_l,
                2),
        ]
        if params.dummies:
            for names, w, l in ((mos.DUMMIES, params.w, params.l),
                                (("DUML2", "DUMR2"), params.cascode_w, params.cascode_l),
                                (("DUML3", "DUMR3"), params.amplifier_w, params.amplifier_l)):
                devices += [Mos(name, model, net, net, net, net, w, l, 1) for name in names]
        return devices

    def groups(self, params: Params) -> dict:
        return {"mirror": ["MR", "MO"]}

    def levels(self, params: Params) -> list:
        lower = mirror.row(params, "IN", "IN", "NO")
        cascode = mirror.cascode_row(params, ("", "IBIAS"), ("", "OUT"), ("", "NO"),
                                     names=("", "MCO"))
        return [stack.Level(lower), stack.Level(cascode, flipped=True),
                stack.Level(amplifier_row(params))]

    def draw(self, top: kdb.Cell, params: Params):
        reference = mirror.reference_ua(params) / 1000
        output = reference * params.ratio
        bias = bias_ua(params) / 1000
        currents = {"NO": output, "IBIAS": bias, mirror.rail(params): reference + output + bias}
        left, right = (["VSS"], ["VSS"]) if params.type == "nmos" else (["VDD"], ["VSS"])
        drawn, shapes = stack.draw(top, self.levels(params), currents, left + ["IBIAS"],
                                   right + ["NO"])
        drawn.buses = {port.name: shapes[port.name][-1 if port.name == "IBIAS" else 0]
                       for port in self.ports(params)}
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
