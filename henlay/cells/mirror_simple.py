"""Simple 1:N MOS current mirror."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.benches import mirror_simple as bench
from henlay.cell import Cell, Port, label, register
from henlay.devices import mos, ring
from henlay.devices.netlist import Mos

MAX_RATIO = 16
MAX_UNITS = 16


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


def arrangement(params: Params) -> list:
    """Reference (R) and output (O) units as a palindrome, R spread evenly."""
    count_ref, count_out = params.units, params.units * params.ratio
    total = count_ref + count_out
    if total % 2 == 0 and count_ref % 2:
        raise ValueError(
            f"units = {params.units}, ratio = {params.ratio}: {count_ref} reference and "
            f"{count_out} output units have no mirror-symmetric row (an odd count on a side "
            f"of an even row total); use an even units")
    half = total // 2
    ref_half = count_ref // 2
    left = []
    for index in range(half):
        # Place R where its running share steps up, centred in each share.
        placed = left.count("R")
        wanted = (2 * (index + 1) * ref_half + half) // (2 * half)
        left.append("R" if wanted > placed else "O")
    centre = []
    if total % 2:
        centre = ["R" if count_ref % 2 else "O"]
    return left + centre + left[::-1]


def rail(params: Params) -> str:
    return "VSS" if params.type == "nmos" else "VDD"


def reference_ua(params: Params) -> float:
    """The reference current the cell is rated for: the parameter, or the bench's."""
    return bench.iref_ua(params)


@register
class MirrorSimple(Cell):
    name = "mirror_simple"
    Params = Params
    about = "1:N MOS current mirror in one mirror-symmetric row"

    def check(self, params: Params) -> None:
        mos.check_mos(params.w, params.l, params.type)
        for key, value, high in (("units", params.units, MAX_UNITS),
                                 ("ratio", params.ratio, MAX_RATIO)):
            if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= high:
                raise ValueError(f"{key} = {value!r}: must be an integer from 1 to {high}")
        if not isinstance(params.dummies, bool):
            raise ValueError(f"dummies = {params.dummies!r}: must be true or false")
        mos.check_current(params.current)
        ring.check_choice(params.ring, params.type)
        arrangement(params)
        mos.rate(self.row(params))

    def ports(self, params: Params) -> list:
        ports = [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2")]
        if params.type == "pmos":
            ports.append(Port("VDD", "power", "Metal1"))
        ports.append(Port("VSS", "ground", "Metal1"))
        return ports

    def schematic(self, params: Params) -> list:
        model = mos.MODELS[params.type]
        net = rail(params)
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
        net = rail(params)
        fingers, regions = [], []
        if params.dummies:
            fingers.append("")
            regions.append(net)
        regions.append(net)
        for unit in arrangement(params):
            device = "MR" if unit == "R" else "MO"
            fingers += [device, device]
            regions += ["IN" if unit == "R" else "OUT", net]
        if params.dummies:
            fingers.append("")
            regions.append(net)
        reference = reference_ua(params) / 1000
        output = reference * params.ratio
        return mos.Row(kind=params.type, w=params.w, l=params.l, fingers=fingers,
                       regions=regions, gates={"MR": "IN", "MO": "IN"},
                       devices={"MR": ("IN", net), "MO": ("OUT", net)},
                       rail=net, substrate="VSS" if params.type == "pmos" else "",
                       currents={"IN": reference, "OUT": output, net: reference + output},
                       finger_ma=reference / (2 * params.units))

    def draw(self, top: kdb.Cell, params: Params):
        drawn = mos.draw_row(top, self.row(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
