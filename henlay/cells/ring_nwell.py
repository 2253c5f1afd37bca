"""N-well guard ring."""

from __future__ import annotations

from henlay.cell import register
from henlay.devices.ring_cell import RingCell


@register
class RingNwell(RingCell):
    name = "ring_nwell"
    about = "closed ntap ring (Activ in an NWell annulus, Cont chain, Metal1) around an inner box"
    KIND = "nwell"
