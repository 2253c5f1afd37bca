"""MOS current mirror parts."""

from __future__ import annotations

from henlay.benches import mirror_simple as bench
from henlay.cell import Port
from henlay.devices import mos, ring

MAX_RATIO = 16
MAX_UNITS = 16


def arrangement(params) -> list:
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


def rail(params) -> str:
    return "VSS" if params.type == "nmos" else "VDD"


def reference_ua(params) -> float:
    """The reference current the cell is rated for: the parameter, or the bench's."""
    return bench.iref_ua(params)


def check(params) -> None:
    """Refuse a mirror set the drawer can't draw, naming the parameter."""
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


def supply_ports(params) -> list:
    """The rail ports: VDD for a pmos mirror, then VSS."""
    found = [Port("VDD", "power", "Metal1")] if params.type == "pmos" else []
    return found + [Port("VSS", "ground", "Metal1")]


def row(params, gate: str, reference: str, output: str, scale: float = 1.0) -> mos.Row:
    """The mirror row: units of two fingers sharing a drain (reference on `reference`,
    output on `output`), every source on the rail, both gates on `gate`."""
    net = rail(params)
    fingers, regions = [], []
    if params.dummies:
        fingers.append("")
        regions.append(net)
    regions.append(net)
    for unit in arrangement(params):
        device = "MR" if unit == "R" else "MO"
        fingers += [device, device]
        regions += [reference if unit == "R" else output, net]
    if params.dummies:
        fingers.append("")
        regions.append(net)
    current = reference_ua(params) * scale / 1000
    out = current * params.ratio
    return mos.Row(kind=params.type, w=params.w, l=params.l, fingers=fingers,
                   regions=regions, gates={"MR": gate, "MO": gate},
                   devices={"MR": (reference, net), "MO": (output, net)},
                   rail=net, substrate="VSS" if params.type == "pmos" else "",
                   currents={reference: current, output: out, net: current + out},
                   finger_ma=current / (2 * params.units))


def cascode_row(params, gates: tuple, drains: tuple, sources: tuple,
                names: tuple = ("MCR", "MCO"), dummy_names: tuple = ("DUML2", "DUMR2")) -> mos.Row:
    """The cascode row over a mirror row, in the mirror's palindrome: a unit is two
    fingers sharing a drain, and a run of units of one side shares its sources, so a
    diffusion break stands where the side changes. An empty name leaves that side out."""
    body = rail(params)
    fingers, regions = [], []
    runs = []
    for unit in arrangement(params):
        side = 0 if unit == "R" else 1
        if not names[side]:
            continue
        if runs and runs[-1][0] == side:
            runs[-1][1] += 1
        else:
            runs.append([side, 1])
    for side, count in runs:
        if fingers:
            fingers.append(mos.BREAK)
        fingers += [names[side]] * (2 * count)
        regions.append(sources[side])
        for _ in range(count):
            regions += [drains[side], sources[side]]
    if params.dummies:
        fingers = ["", mos.BREAK] + fingers + [mos.BREAK, ""]
        regions = [body, body] + regions + [body, body]
    current = reference_ua(params) / 1000
    share = (current, current * params.ratio)
    live = [side for side in (0, 1) if names[side]]
    currents = {body: 0.0}
    for side in live:
        currents[drains[side]] = share[side]
        currents[sources[side]] = share[side]
    return mos.Row(kind=params.type, w=params.cascode_w, l=params.cascode_l, fingers=fingers,
                   regions=regions, gates={names[side]: gates[side] for side in live},
                   devices={names[side]: (drains[side], sources[side]) for side in live},
                   rail=body, substrate="VSS" if params.type == "pmos" else "",
                   currents=currents, finger_ma=current / (2 * params.units),
                   dummy_names=dummy_names if params.dummies else ())
