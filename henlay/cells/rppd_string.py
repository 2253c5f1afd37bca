"""rppd resistor string."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay import kit
from henlay.cell import Cell, Port, label, register
from henlay.devices import ring, rppd
from henlay.devices.netlist import Rppd

MAX_SEGMENTS = 40
MAX_SECTIONS = 8
MAX_W_UM = 5.0             # the widest segment: its riser stays under 5 um of Metal1
MAX_L_UM = 50.0
# The kit's rppd figures, "SG13G2 Process Specification", section 2.8: sheet
# resistance RSRPPD, line width delta DWRPPD and metal-to-body resistance RCRPPD.
SHEET_OHM = 260.0
WIDTH_DELTA_UM = 0.006
END_OHM_UM = 35.0
# The highest supply of the table's corners: a string whose drop at its current passes
# it can't carry that current in a 1.2 V circuit.
SUPPLY_HIGH_V = 1.26


@dataclass(frozen=True)
class Params:
    w: float = 1.0            # segment width, um
    l: float = 10.0           # segment length, um
    n: int = 0                # segments of a plain string; 0 with taps
    taps: tuple = ()          # segments of each tapped section, A to B, e.g. [1, 2]
    dummies: bool = True      # a dummy segment at each end, tied to VSS
    current: float = 10.0     # string current, uA
    ring: str = "none"        # enclosing guard ring: none or substrate


def counts(params: Params) -> list:
    """Segments of each section from A to B; a plain string is one section."""
    return list(params.taps) if params.taps else [params.n]


def tap_names(params: Params) -> list:
    return [f"T{index + 1}" for index in range(len(counts(params)) - 1)]


def segment_ohm(w: float, l: float, sheet: float = SHEET_OHM) -> float:
    """One segment's hand figure: sheet resistance over the drawn length and the line
    width with its delta, and the metal-to-body resistance of both heads."""
    return sheet * l / (w + WIDTH_DELTA_UM) + 2 * END_OHM_UM / w


def string_ohm(params: Params, sheet: float = SHEET_OHM) -> float:
    return sum(counts(params)) * segment_ohm(params.w, params.l, sheet)


def check(params: Params) -> None:
    """Refuse a set the string can't draw or carry, naming the parameter."""
    kit.rppd(params.w, params.l)
    if params.w > MAX_W_UM:
        raise ValueError(f"w = {params.w} um: above the {MAX_W_UM:g} um the string draws")
    if params.l > MAX_L_UM:
        raise ValueError(f"l = {params.l} um: above the {MAX_L_UM:g} um the string draws")
    if not isinstance(params.taps, (list, tuple)) or not all(
            isinstance(count, int) and not isinstance(count, bool) and count >= 1
            for count in params.taps):
        raise ValueError(f"taps = {params.taps!r}: must be a list of segment counts of 1 or "
                         f"more")
    if params.taps:
        if params.n:
            raise ValueError(f"n = {params.n} with taps = {list(params.taps)}: give n or taps, "
                             f"not both")
        if len(params.taps) == 1:
            raise ValueError(f"taps = {list(params.taps)}: one section is a plain string; give "
                             f"n = {params.taps[0]}")
        if len(params.taps) > MAX_SECTIONS:
            raise ValueError(f"taps = {list(params.taps)}: more than {MAX_SECTIONS} sections")
        rppd.arrangement(params.taps)
    elif params.n < 1:
        raise ValueError(f"n = {params.n}: a plain string needs 1 or more segments (or give "
                         f"taps)")
    elif not params.dummies:
        raise ValueError("dummies = false: a plain string is judged by both its dummies "
                         "(placement rule for plain strings); only a tapped string may go "
                         "without")
    total = sum(counts(params))
    if total > MAX_SEGMENTS:
        raise ValueError(f"{total} segments: above the {MAX_SEGMENTS} the string draws")
    if not isinstance(params.dummies, bool):
        raise ValueError(f"dummies = {params.dummies!r}: must be true or false")
    if not params.current > 0:
        raise ValueError(f"current = {params.current!r} uA: must be above 0")
    rppd.check_current(params.w, params.current / 1000)
    drop = params.current * 1e-6 * string_ohm(params)
    if drop > SUPPLY_HIGH_V:
        raise ValueError(f"current = {params.current:g} uA: the string drops {drop:.3g} V, "
                         f"above the {SUPPLY_HIGH_V:g} V supply; lower the current or the "
                         f"segments")
    if params.ring not in ("none", "substrate"):
        raise ValueError(f"ring = {params.ring!r}: a string takes none or substrate; it has no "
                         f"well net for an n-well ring")


@register
class RppdString(Cell):
    name = "rppd_string"
    Params = Params
    about = "rppd segments in series at one pitch, plain or tapped in common centroid, with dummies"
    parasitics = "c"
    devices = "passive"
    placement = "string"

    def check(self, params: Params) -> None:
        check(params)

    def kit_variants(self, params: Params) -> list:
        return [kit.rppd(params.w, params.l)]

    def ports(self, params: Params) -> list:
        signals = [Port("A", "inout", "Metal2"), Port("B", "inout", "Metal2")]
        signals += [Port(name, "out", "Metal2") for name in tap_names(params)]
        return signals + [Port("VSS", "ground", "Metal1")]

    def string(self, params: Params) -> rppd.String:
        return rppd.plan(params.w, params.l, counts(params), params.dummies,
                         params.current / 1000, tap_names(params))

    def schematic(self, params: Params) -> list:
        found = [Rppd(segment.name, segment.entry, segment.exit, "VSS", params.w, params.l)
                 for segment in self.string(params).segments]
        if params.dummies:
            found += [Rppd(f"RD{index}", "VSS", "VSS", "VSS", params.w, params.l)
                      for index in (1, 2)]
        return found

    def sections(self, params: Params) -> dict:
        """The schematic segments of each section, S1 from A."""
        found, index = {}, 0
        for number, count in enumerate(counts(params)):
            found[f"S{number + 1}"] = [f"R{index + k + 1}" for k in range(count)]
            index += count
        return found

    def groups(self, params: Params) -> dict:
        return {"sections": list(self.sections(params))} if params.taps else {}

    def draw(self, top: kdb.Cell, params: Params):
        drawn = rppd.draw(top, self.string(params))
        label(top, drawn, self.ports(params))
        if params.ring != "none":
            ring.enclose(top, params.ring, drawn.buses)
            drawn.bbox = top.bbox()
        return drawn
