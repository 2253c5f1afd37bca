"""Guard ring rows.

A ring carries no current of its own, so its rows are geometric: the drawn area of each
ring case (signoff's CELL.area_um2, the extent of every layer) must equal the area its
parameters give, the inner box grown by the ring width and by the implant (pSD.c1 and
20 nm of grid margin) or well (NW.e) enclosure on the outer edge, within 1 %. A ring
drawn wider or with a misplaced side fails it. That the ring is closed and its contact
chain unbroken is the placement checker's ring rule.
"""

from __future__ import annotations

from henlay import cell as cells
from henlay.tech import rule

TOLERANCE = 0.01


def margin_um(kind: str) -> float:
    return (rule("pSD.c1") + 20 if kind == "substrate" else rule("NW.e")) / 1000


def area_um2(params, kind: str) -> float:
    grow = params.ring_width + margin_um(kind)
    return (params.inner_width + 2 * grow) * (params.inner_height + 2 * grow)


def config(cases: list, cell_name: str) -> tuple:
    """(benches, spec rows, deck files): no bench, one area row per case."""
    kind = cells.get(cell_name)
    rows = []
    for case in cases:
        params = kind.from_dict(dict(case.params))
        area = area_um2(params, kind.ring_kind(params))
        rows.append(dict(
            name=f"{case.name.removeprefix('ring_')}_area", figure=f"{case.name}.area_um2",
            min=float(f"{area * (1 - TOLERANCE):.6g}"), max=float(f"{area * (1 + TOLERANCE):.6g}"),
            unit="um2",
            about=f"{case.name}: drawn area, {area:.6g} um2 by its parameters"))
    return [], rows, {}
