"""npn13G2 mirror bench."""

from __future__ import annotations

from henlay.benches import bipolar

CELL = "npn_mirror"
PREFIX = "nm"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    return bipolar.config(cases, CELL, PREFIX)
