"""Substrate guard ring rows.

The rows and their reasons are the rings' own: henlay/benches/ring.py.
"""

from __future__ import annotations

from henlay.benches import ring

CELL = "ring_substrate"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    return ring.config(cases, CELL)
