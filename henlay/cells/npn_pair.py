"""npn13G2 matched pair."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay import kit
from henlay.cell import Cell, Port, label, register
from henlay.devices import bipolar, npn, pair, ring
from henlay.devices.netlist import Npn

FORMS = ("shared_emitter", "shared_base")


@dataclass(frozen=True)
class Params:
    nx: int = 1               # emitters of each device
    units: int = 1            # ABBA groups: 2 x units devices a side
    form: str = "shared_emitter"
    dummies: bool = True
    current: float = 0.0      # collector current of each side, uA; 0 takes 10 uA an emitter
    ring: str = "none"        # enclosing guard ring: none or substrate


def side_ua(params: Params) -> float:
    """The collector current of each side: the parameter, or 10 uA an emitter."""
    if params.current:
        return float(params.current)
    return bipolar.EMITTER_UA * params.nx * 2 * params.units


def nets(params: Params) -> dict:
    """(collector, base, emitter) of A and B."""
    if params.form == "shared_base":
        return {"QA": ("CA", "B", "EA"), "QB": ("CB", "B", "EB")}
    return {"QA": ("CA", "BA", "E"), "QB": ("CB", "BB", "E")}


@register
class NpnPair(Cell):
    name = "npn_pair"
    Params = Params
    about = "matched npn13G2 pair A and B in one ABBA row, shared emitter or shared base"
    parasitics = "c"
    devices = "hbt"

    def check(self, params: Params) -> None:
        units = params.units
        if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= bipolar.MAX_UNITS:
            raise ValueError(f"units = {units!r}: must be an integer from 1 to {bipolar.MAX_UNITS}")
        if params.form not in FORMS:
            raise ValueError(f"form = {params.form!r}: must be one of {', '.join(FORMS)}")
        bipolar.check_common(params)
        npn.check_current(self.row(params))

    def kit_variants(self, params: Params) -> list:
        return [kit.npn13g2(params.nx)]

    def ports(self, params: Params) -> list:
        if params.form == "shared_base":
            names = ("CA", "CB", "EA", "EB", "B")
        else:
            names = ("CA", "CB", "BA", "BB", "E")
        directions = {"CA": "out", "CB": "out", "E": "inout", "B": "in"}
        return [Port(name, directions.get(name, "in"), "Metal2") for name in names] + \
            [bipolar.vss()]

    def schematic(self, params: Params) -> list:
        found = [Npn(name, "npn13G2", *terminals, "VSS", params.nx, 2 * params.units)
                 for name, terminals in nets(params).items()]
        return found

    def groups(self, params: Params) -> dict:
        return {"a_vs_b": ["QA", "QB"]}

    def row(self, params: Params) -> npn.Row:
        places = ["QA" if letter == "A" else "QB"
                  for letter in pair.unit_pattern(2 * params.units)]
        side = side_ua(params) / 1000
        if params.form == "shared_base":
            above, below, strip = ["EA", "CA", "CB"], ["EB", "B"], ""
            currents = {"EA": side, "EB": side, "CA": side, "CB": side}
        else:
            above, below, strip = ["CA", "CB"], ["BB", "BA"], "E"
            currents = {"CA": side, "CB": side, "E": 2 * side}
        return npn.Row(nx=params.nx, devices=bipolar.dummy_places(params, places),
                       nets=nets(params), above=above, below=below, strip=strip,
                       currents=currents, collector_ma=side / (2 * params.units))

    def draw(self, top: kdb.Cell, params: Params):
        drawn = npn.draw(top, self.row(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
