"""Matched MOS pair parts."""

from __future__ import annotations

from dataclasses import dataclass

from henlay.cell import Port
from henlay.devices import mos, ring
from henlay.devices.netlist import Mos

MAX_UNITS = 16
# Bench current density, as the simple mirror's: uA per square of each device.
J_SQUARE_UA = {"nmos": 2.0, "pmos": 0.7}


@dataclass(frozen=True)
class Params:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.5
    units: int = 2
    dummies: bool = True
    current: float = 0.0      # drain current of each device, uA; 0 takes J x W/L
    ring: str = "none"        # enclosing guard ring: none, substrate or nwell (pmos)


def bulk(params: Params) -> str:
    return "VSS" if params.type == "nmos" else "VDD"


def drain_ua(params: Params) -> float:
    """The drain current of each device: the parameter, or J x W/L."""
    if params.current:
        return float(params.current)
    squares = params.w * 2 * params.units / params.l
    return float(f"{J_SQUARE_UA[params.type] * squares:.3g}")


def check(params: Params) -> None:
    mos.check_mos(params.w, params.l, params.type)
    units = params.units
    if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= MAX_UNITS:
        raise ValueError(f"units = {units!r}: must be an integer from 1 to {MAX_UNITS}")
    if not isinstance(params.dummies, bool):
        raise ValueError(f"dummies = {params.dummies!r}: must be true or false")
    mos.check_current(params.current)
    ring.check_choice(params.ring, params.type)


def ports(params: Params) -> list:
    found = [Port("GA", "in", "Metal2"), Port("GB", "in", "Metal2"),
             Port("DA", "out", "Metal2"), Port("DB", "out", "Metal2"),
             Port("S", "inout", "Metal2")]
    if params.type == "pmos":
        found.append(Port("VDD", "power", "Metal1"))
    found.append(Port("VSS", "ground", "Metal1"))
    return found


def devices(params: Params) -> list:
    """MA and MB, each of 2 x units fingers."""
    model = mos.MODELS[params.type]
    body = bulk(params)
    return [Mos("MA", model, "DA", "GA", "S", body, params.w, params.l, 2 * params.units),
            Mos("MB", model, "DB", "GB", "S", body, params.w, params.l, 2 * params.units)]


def unit_pattern(count: int) -> list:
    """count letters each of A and B as ABBA ABBA ..., cut to length."""
    cycle = ["A", "B", "B", "A"]
    return [cycle[index % 4] for index in range(2 * count)]


def fingers_of(pattern: list, finger_level: bool) -> list:
    """Device name per finger: a unit is two fingers sharing a drain."""
    names = [{"A": "MA", "B": "MB", "": ""}[letter] for letter in pattern]
    return names if finger_level else [name for name in names for _ in range(2)]


def regions_of(fingers: list) -> list:
    """Diffusion nets: S between fingers of different devices, a shared drain between
    two fingers of one device, alternating along the row."""
    drains = {"MA": "DA", "MB": "DB"}
    for parity in (0, 1):
        regions = []
        for index in range(len(fingers) + 1):
            if index % 2 == parity:
                regions.append("S")
                continue
            sides = {fingers[k] for k in (index - 1, index) if 0 <= k < len(fingers)}
            if len(sides) != 1:
                break
            regions.append(drains[sides.pop()])
        else:
            return regions
    raise ValueError(f"fingers {fingers} have no source and drain order")


def blocks(units: int) -> list:
    """Islands of a one-row pair: ABBA and BAAB in turn, with AB and BA after the first
    when units is odd, and a dummy island between AB and BA for one unit. Each device
    then has as many end as inner drain regions, the row ends on DA and on DB, and the
    drains beside a break face a drain of their own net, a dummy, or each other alike."""
    if units == 1:
        return [["A", "B"], [""], ["B", "A"]]
    found = [["A", "B", "B", "A"], ["B", "A", "A", "B"]] * (units // 2)
    if units % 2:
        found[1:1] = [["A", "B"], ["B", "A"]]
    return found


def row(params: Params, islands: list, ends: tuple = mos.DUMMIES) -> mos.Row:
    """The row of some islands of device names ("" a dummy island of its own); end
    dummies stand on islands of their own as well, gate and both diffusions on the bulk,
    so that no voltage lies across them."""
    body = bulk(params)
    fingers, regions = [], []
    for island in islands:
        if fingers:
            fingers.append(mos.BREAK)
        fingers += island
        regions += [body, body] if island == [""] else regions_of(island)
    names = tuple(f"DUM{index + 1}" for index in range(fingers.count("")))
    if len(names) == 1:
        names = ("DUMC",)
    if params.dummies:
        fingers = ["", mos.BREAK] + fingers + [mos.BREAK, ""]
        regions = [body, body] + regions + [body, body]
        names = (ends[0],) + names + (ends[1],)
    current = drain_ua(params) / 1000
    return mos.Row(kind=params.type, w=params.w, l=params.l, fingers=fingers, regions=regions,
                   gates={"MA": "GA", "MB": "GB"},
                   devices={"MA": ("DA", "S"), "MB": ("DB", "S")}, rail=body,
                   substrate="VSS" if params.type == "pmos" else "",
                   currents={"S": 2 * current, "DA": current, "DB": current, body: 0.0},
                   finger_ma=current / (2 * params.units), dummy_names=names)


def dummies(params: Params, rows: list) -> list:
    """End dummies of the rows, every terminal on the bulk."""
    model = mos.MODELS[params.type]
    body = bulk(params)
    return [Mos(name, model, body, body, body, body, params.w, params.l, 1)
            for item in rows for name in item.dummy_names]
