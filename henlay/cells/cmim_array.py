"""cap_cmim array with ratioed groups."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.cell import Cell, Port, label, register
from henlay.devices import mim, ring
from henlay.devices.netlist import Cmim

RING_WIDTH = 500


@dataclass(frozen=True)
class Params:
    w: float = 5.0            # unit MIM width, um
    l: float = 5.0            # unit MIM length, um
    groups: tuple = (2, 2)    # units of each group, C1 first
    dummies: bool = True      # a ring of dummy units at the array's edge
    ring: str = "none"        # enclosing guard ring: none or substrate

    def __post_init__(self):
        if isinstance(self.groups, list):
            object.__setattr__(self, "groups", tuple(self.groups))


def group_names(params: Params) -> list:
    return [f"C{index + 1}" for index in range(len(params.groups))]


@register
class CmimArray(Cell):
    name = "cmim_array"
    Params = Params
    about = "identical cap_cmim units in point-symmetric groups, dummy units at the edge"
    parasitics = "c"
    devices = "passive"
    array = True

    def check(self, params: Params) -> None:
        mim.check_unit(params.w, params.l)
        if not isinstance(params.dummies, bool):
            raise ValueError(f"dummies = {params.dummies!r}: must be true or false")
        if params.ring not in ("none", "substrate"):
            raise ValueError(f"ring = {params.ring!r}: a capacitor array takes none or "
                             f"substrate; it has no well net for an n-well ring")
        self.pattern(params)

    def pattern(self, params: Params) -> mim.Pattern:
        return mim.pattern(params.groups, params.dummies)

    def kit_variants(self, params: Params) -> list:
        return [mim.check_unit(params.w, params.l)]

    def ports(self, params: Params) -> list:
        found = [Port(name, "inout", "TopMetal1") for name in group_names(params)]
        found.append(Port("B", "inout", "Metal5"))
        if params.ring != "none":
            found.append(Port("VSS", "ground", "Metal1"))
        return found

    def schematic(self, params: Params) -> list:
        found = [Cmim(name, name, "B", params.w, params.l, count)
                 for name, count in zip(group_names(params), params.groups)]
        dummies = self.pattern(params).count(mim.DUMMY)
        if dummies:
            found.append(Cmim("CD", "B", "B", params.w, params.l, dummies))
        return found

    def groups(self, params: Params) -> dict:
        names = group_names(params)
        return {"groups": names} if len(names) > 1 else {}

    def draw(self, top: kdb.Cell, params: Params):
        drawn = mim.draw(top, self.pattern(params), mim.check_unit(params.w, params.l))
        if params.ring != "none":
            extent = top.bbox()
            inner = kdb.Box(extent.left - ring.GAP, extent.bottom - ring.GAP,
                            extent.right + ring.GAP, extent.top + ring.GAP)
            outer = ring.draw(top, inner, RING_WIDTH, params.ring)
            drawn.buses["VSS"] = ("Metal1", kdb.Box(outer.left, outer.bottom, outer.right,
                                                    outer.bottom + RING_WIDTH))
        label(top, drawn, self.ports(params))
        drawn.bbox = top.bbox()
        return drawn
