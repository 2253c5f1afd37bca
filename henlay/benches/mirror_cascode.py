"""Cascode mirror bench."""

from __future__ import annotations

from henlay.benches import cascode

CELL = "mirror_cascode"
PREFIX = "mc"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    return cascode.config(cases, CELL, PREFIX)
