"""Guard ring cell parts."""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from henlay import geom
from henlay.cell import Cell, Drawn, Port, label
from henlay.devices import ring
from henlay.devices.netlist import Tie
from henlay.tech import to_nm

MAX_INNER_UM = 200.0
MAX_WIDTH_UM = 10.0
# The kit's tie device of each ring kind and the label its KLayout LVS deck looks for.
TIES = {"substrate": ("ptap1", "sub!"), "nwell": ("ntap1", "well")}


@dataclass(frozen=True)
class Params:
    inner_width: float = 5.0      # um, the hole's Activ edge to Activ edge
    inner_height: float = 5.0
    ring_width: float = 0.5


def check(params: Params) -> None:
    for key, high in (("inner_width", MAX_INNER_UM), ("inner_height", MAX_INNER_UM),
                      ("ring_width", MAX_WIDTH_UM)):
        value = getattr(params, key)
        if (not isinstance(value, (int, float)) or isinstance(value, bool)
                or not math.isfinite(value)):
            raise ValueError(f"{key} = {value!r}: must be a finite number of um")
        to_nm(value, key)
        if not 0 < value <= high:
            raise ValueError(f"{key} = {value} um: must be above 0 and at most {high} um")
    ring.check(inner(params), to_nm(params.ring_width, "ring_width"))


def inner(params: Params) -> kdb.Box:
    return kdb.Box(0, 0, to_nm(params.inner_width, "inner_width"),
                   to_nm(params.inner_height, "inner_height"))


def port(kind: str) -> Port:
    net = ring.NETS[kind]
    return Port(net, "ground" if kind == "substrate" else "power", "Metal1")


def activ(params: Params) -> kdb.Region:
    """The ring's Activ, which the kit's deck takes as the tie's area and perimeter."""
    width = to_nm(params.ring_width, "ring_width")
    hole = inner(params)
    return kdb.Region(hole.enlarged(width, width)) - kdb.Region(hole)


def tie(params: Params, kind: str) -> Tie:
    model, well = TIES[kind]
    region = activ(params)
    return Tie("TIE", model, ring.NETS[kind], well, region.area() / 1e6,
               region.perimeter() / 1e3)


def draw(top: kdb.Cell, params: Params, kind: str) -> Drawn:
    width = to_nm(params.ring_width, "ring_width")
    outer = ring.draw(top, inner(params), width, kind)

    # Mark the tie as the kit's ptap1 and ntap1 cells do: a Substrate annulus on the
    # Activ with a sub! text, or a well text inside the NWell.
    _, text = TIES[kind]
    if kind == "substrate":
        ring.annulus(top, "Substrate", outer, width)
    middle = kdb.Point(outer.left + width // 2 // 5 * 5,
                       (outer.bottom + outer.top) // 2 // 5 * 5)
    top.shapes(geom.layer(top.layout(), "TEXT")).insert(kdb.Text(text, kdb.Trans(middle)))

    # Label the ring on its lower side.
    side = kdb.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
    return Drawn([], {ring.NETS[kind]: ("Metal1", side)}, top.bbox())


class RingCell(Cell):
    """A bare guard ring: a subclass sets name, about and KIND."""

    Params = Params
    KIND = ""
    ring = True

    def check(self, params: Params) -> None:
        check(params)

    def ports(self, params: Params) -> list:
        return [port(self.KIND)]

    def schematic(self, params: Params) -> list:
        return [tie(params, self.KIND)]

    def groups(self, params: Params) -> dict:
        return {}

    def ring_kind(self, params: Params) -> str:
        return self.KIND

    def draw(self, top: kdb.Cell, params: Params):
        drawn = draw(top, params, self.KIND)
        label(top, drawn, self.ports(params))
        return drawn
