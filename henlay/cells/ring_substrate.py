"""Substrate guard ring."""

from __future__ import annotations

from henlay.cell import register
from henlay.devices.ring_cell import RingCell


@register
class RingSubstrate(RingCell):
    name = "ring_substrate"
    about = "closed ptap ring (Activ under pSD, Cont chain, Metal1) around an inner box"
    KIND = "substrate"
