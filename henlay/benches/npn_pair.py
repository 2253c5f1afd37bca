"""npn13G2 pair bench."""

from __future__ import annotations

from henlay.benches import bipolar

CELL = "npn_pair"
PREFIX = "np"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    return bipolar.config(cases, CELL, PREFIX)
