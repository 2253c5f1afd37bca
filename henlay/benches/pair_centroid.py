"""Common-centroid pair bench.

The benches, limits and their reasons are the matched pairs' own: henlay/benches/pair.py.
Bench and row names take the prefix "pc".
"""

from __future__ import annotations

from henlay.benches import pair

CELL = "pair_centroid"
PREFIX = "pc"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    return pair.config(cases, CELL, PREFIX)
