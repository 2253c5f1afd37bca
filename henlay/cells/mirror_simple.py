"""Simple 1:N MOS current mirror in one mirror-symmetric row.

A unit is two fingers sharing one drain (source, gate, drain, gate, source). The
reference device MR has `units` units, the output MO has `ratio` x `units`. The units are
placed as a palindrome (ABBA style), so that MR and MO share one centroid; end dummies
tied to the rail take the edge effects. A set with no palindrome (an even row total with
an odd unit count on one side, such as 1:1 or 1:3 with one reference unit) is refused.

Ports: nmos IN OUT VSS; pmos IN OUT VDD VSS (VSS only ties the substrate). IN is the
diode-connected reference (drain and gate), OUT the output drain.
"""

from __future__ import annotations

from dataclasses import dataclass, fields

import klayout.db as kdb

from henlay import geom
from henlay.devices import mos

CELL = "mirror_simple"
MAX_RATIO = 16
MAX_UNITS = 16


@dataclass(frozen=True)
class Params:
    type: str = "nmos"      # nmos or pmos
    w: float = 1.0          # um per finger
    l: float = 0.5          # um
    units: int = 2          # reference units (two fingers each)
    ratio: int = 1          # output units per reference unit
    dummies: bool = True    # one dummy finger at each end of the row


def from_dict(d: dict) -> Params:
    known = {f.name for f in fields(Params)}
    extra = set(d) - known
    if extra:
        raise ValueError(f"{CELL}: unknown parameter(s) {sorted(extra)}; known: {sorted(known)}")
    p = Params(**d)
    check(p)
    return p


def check(p: Params) -> None:
    mos.check_mos(p.w, p.l, p.type)
    for name, v, hi in (("units", p.units, MAX_UNITS), ("ratio", p.ratio, MAX_RATIO)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1 or v > hi:
            raise ValueError(f"{name} = {v!r}: must be an integer from 1 to {hi}")
    if not isinstance(p.dummies, bool):
        raise ValueError(f"dummies = {p.dummies!r}: must be true or false")
    arrangement(p)


def arrangement(p: Params) -> list:
    """Reference (R) and output (O) units as a palindrome, R spread evenly."""
    n_r, n_o = p.units, p.units * p.ratio
    total = n_r + n_o
    if total % 2 == 0 and n_r % 2:
        raise ValueError(
            f"units = {p.units}, ratio = {p.ratio}: {n_r} reference and {n_o} output units "
            f"have no mirror-symmetric row (an odd count on a side of an even row total); "
            f"use an even units")
    half = total // 2
    r_half = n_r // 2
    left = []
    for i in range(half):
        # Bresenham: R where the running share of R steps up, centred in each share.
        placed = left.count("R")
        want = (2 * (i + 1) * r_half + half) // (2 * half)
        left.append("R" if want > placed else "O")
    centre = []
    if total % 2:
        centre = ["R" if n_r % 2 else "O"]
    return left + centre + left[::-1]


def ports(p: Params) -> list:
    return ["IN", "OUT", "VSS"] if p.type == "nmos" else ["IN", "OUT", "VDD", "VSS"]


def rail(p: Params) -> str:
    return "VSS" if p.type == "nmos" else "VDD"


def schematic(p: Params) -> list:
    """The netlist, from the parameters alone (not from the drawing)."""
    model = mos.MODELS[p.type]
    r = rail(p)
    devs = [
        dict(name="MR", model=model, d="IN", g="IN", s=r, b=r, w=p.w, l=p.l, ng=2 * p.units),
        dict(name="MO", model=model, d="OUT", g="IN", s=r, b=r, w=p.w, l=p.l,
             ng=2 * p.units * p.ratio),
    ]
    if p.dummies:
        for side in "LR":
            devs.append(dict(name=f"MDUM{side}", model=model, d=r, g=r, s=r, b=r,
                             w=p.w, l=p.l, ng=1))
    return devs


def groups(p: Params) -> dict:
    """Matched groups for the placement checker, by device name."""
    return {"ref_vs_out": ["MR", "MO"]}


def row(p: Params) -> mos.Row:
    r = rail(p)
    fingers, regions = [], []
    if p.dummies:
        fingers.append("")
        regions.append(r)
    regions.append(r)
    for u in arrangement(p):
        dev = "MR" if u == "R" else "MO"
        fingers += [dev, dev]
        regions += ["IN" if u == "R" else "OUT", r]
    if p.dummies:
        fingers.append("")
        regions.append(r)
    return mos.Row(kind=p.type, w=p.w, l=p.l, fingers=fingers, regions=regions,
                   gates={"MR": "IN", "MO": "IN"},
                   devices={"MR": ("IN", r), "MO": ("OUT", r)},
                   rail=r, substrate="VSS" if p.type == "pmos" else "")


def draw(p: Params, name: str) -> tuple:
    """Layout with one top cell `name`, ports labelled on metal."""
    check(p)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    drawn = mos.draw_row(top, row(p))
    for net in ports(p):
        metal, b = drawn.buses[net]
        geom.pin(top, metal, net, b)
    return ly, drawn
