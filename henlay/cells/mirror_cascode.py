"""Cascode MOS current mirror."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.cell import Cell, Port, label, register
from henlay.devices import mirror, mos, ring, stack
from henlay.devices.netlist import Mos

FORMS = ("low_voltage", "stacked")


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
    form: str = "low_voltage"  # low_voltage (cascode gates on VB) or stacked


def nets(params: Params) -> dict:
    """Gate and drain nets of each row of the form."""
    if params.form == "stacked":
        return dict(mirror_gate="NR", cascode_gate="IN")
    return dict(mirror_gate="IN", cascode_gate="VB")


def rails(params: Params) -> tuple:
    """The rail columns of each side, innermost: VSS both sides for nmos, VDD left and
    VSS right for pmos."""
    return (["VSS"], ["VSS"]) if params.type == "nmos" else (["VDD"], ["VSS"])


def column_currents(params: Params) -> dict:
    reference = mirror.reference_ua(params) / 1000
    output = reference * params.ratio
    return {"NR": reference, "IN": reference, "NO": output, "OUT": output,
            mirror.rail(params): reference + output}


@register
class MirrorCascode(Cell):
    name = "mirror_cascode"
    Params = Params
    about = "1:N cascode MOS current mirror, stacked or low-voltage, over two rows"

    def check(self, params: Params) -> None:
        mirror.check(params)
        mos.check_mos(params.cascode_w, params.cascode_l, params.type,
                      ("cascode_w", "cascode_l"))
        if params.form not in FORMS:
            raise ValueError(f"form = {params.form!r}: must be one of {', '.join(FORMS)}")
        for level in self.levels(params):
            mos.check_row(level.row)

    def ports(self, params: Params) -> list:
        found = [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2")]
        if params.form == "low_voltage":
            found.append(Port("VB", "in", "Metal2"))
        return found + mirror.supply_ports(params)

    def schematic(self, params: Params) -> list:
        model = mos.MODELS[params.type]
        net = mirror.rail(params)
        gates = nets(params)
        units, out = 2 * params.units, 2 * params.units * params.ratio
        cw, cl = params.cascode_w, params.cascode_l
        devices = [
            Mos("MR", model, "NR", gates["mirror_gate"], net, net, params.w, params.l, units),
            Mos("MO", model, "NO", gates["mirror_gate"], net, net, params.w, params.l, out),
            Mos("MCR", model, "IN", gates["cascode_gate"], "NR", net, cw, cl, units),
            Mos("MCO", model, "OUT", gates["cascode_gate"], "NO", net, cw, cl, out),
        ]
        if params.dummies:
            devices += [Mos(name, model, net, net, net, net, params.w, params.l, 1)
                        for name in mos.DUMMIES]
            devices += [Mos(name, model, net, net, net, net, cw, cl, 1)
                        for name in ("DUML2", "DUMR2")]
        return devices

    def groups(self, params: Params) -> dict:
        return {"mirror": ["MR", "MO"], "cascode": ["MCR", "MCO"]}

    def levels(self, params: Params) -> list:
        gates = nets(params)
        lower = mirror.row(params, gates["mirror_gate"], "NR", "NO")
        upper = mirror.cascode_row(params, (gates["cascode_gate"],) * 2, ("IN", "OUT"),
                                   ("NR", "NO"))
        return [stack.Level(lower), stack.Level(upper, flipped=True)]

    def draw(self, top: kdb.Cell, params: Params):
        left, right = rails(params)
        joins = ["NR", "IN"] if params.form == "low_voltage" else ["NR"]
        drawn, shapes = stack.draw(top, self.levels(params), column_currents(params),
                                   left + joins, right + ["NO"])
        drawn.buses = {port.name: shapes[port.name][-1 if port.name == "IN" else 0]
                       for port in self.ports(params)}
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
