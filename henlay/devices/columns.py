"""Side columns that join rows."""

from __future__ import annotations

import math

import klayout.db as kdb

from henlay import geom
from henlay.tech import DC_LIMITS, rule, up

COLUMN_SPACE = 400          # between joining columns, and from the rows
CUT_PAIR = 2 * rule("V1.a") + rule("V1.b")
COLUMN_W = CUT_PAIR + 2 * rule("V1.c")          # two cuts side by side: 620


def width(current_ma: float) -> int:
    """A column's Metal1 width for its current, at least two cuts wide."""
    return max(COLUMN_W, up(current_ma / DC_LIMITS["Metal1"] * 1000))


def cuts(current_ma: float) -> int:
    """Via1 cuts a join needs for its current, at least two."""
    return max(2, math.ceil(round(current_ma / DC_LIMITS["Via1"], 9)))


def join(top: kdb.Cell, shapes: list, x0: int, x1: int, side: str, count: int = 2) -> kdb.Box:
    """A Metal1 column from x0 to x1 joining shapes of one net: Metal1 strips meet it
    directly, Metal2 buses are stretched to it and take `count` Via1 cuts."""
    metal = shapes[0][0]
    pitch = rule("V1.a") + rule("V1.b")
    across = max(2, (x1 - x0 - 2 * rule("V1.c") + rule("V1.b")) // pitch)
    rows = -(-count // across)
    ys, low, high = [], None, None
    for kind, shape in shapes:
        if kind != metal:
            raise ValueError(f"a column joins shapes of one metal, got {metal} and {kind}")
        middle = (shape.bottom + shape.top) // 2 // 5 * 5
        ys.append(middle)
        if metal == "Metal1":
            if side == "left":
                geom.box(top, "Metal1", x0, shape.bottom, shape.left, shape.top)
            else:
                geom.box(top, "Metal1", shape.right, shape.bottom, x1, shape.top)
            low = shape.bottom if low is None else min(low, shape.bottom)
            high = shape.top if high is None else max(high, shape.top)
            continue

        # Stretch the bus past the column by the Metal2 end cap of a cut, and tall enough
        # for the rows of cuts.
        reach = rule("M2.c1") - rule("V1.c")
        span = rows * rule("V1.a") + (rows - 1) * rule("V1.b")
        half = max(shape.height(), span + 2 * rule("M2.c1")) // 2 // 5 * 5
        bottom, top_edge = min(shape.bottom, middle - half), max(shape.top, middle + half)
        if side == "left":
            geom.box(top, "Metal2", x0 - reach, bottom, shape.left + 1, top_edge)
        else:
            geom.box(top, "Metal2", shape.right - 1, bottom, x1 + reach, top_edge)
        first_y = middle - span // 2 // 5 * 5
        placed = 0
        for row in range(rows):
            y = first_y + row * pitch
            for column in range(across):
                if placed == count:
                    break
                cut = x0 + rule("V1.c") + column * pitch
                geom.box(top, "Via1", cut, y, cut + rule("V1.a"), y + rule("V1.a"))
                placed += 1
        cap = span // 2 + rule("V1.c1")
        low = middle - cap if low is None else min(low, middle - cap)
        high = middle + cap if high is None else max(high, middle + cap)
    return geom.box(top, "Metal1", x0, low, x1, high)


def tap(top: kdb.Cell, column: kdb.Box, y: int) -> kdb.Box:
    """A Metal2 pad with two Via1 cuts across a Metal1 column at height y."""
    y = y // 5 * 5
    half = rule("V1.a") // 2
    first_cut = column.left + rule("V1.c")
    for cut in (first_cut, first_cut + rule("V1.a") + rule("V1.b")):
        geom.box(top, "Via1", cut, y - half, cut + rule("V1.a"), y + half)
    reach = rule("M2.c1") - rule("V1.c")
    return geom.box(top, "Metal2", column.left - reach, y - half - rule("M2.c1"),
                    column.right + reach, y + half + rule("M2.c1"))
