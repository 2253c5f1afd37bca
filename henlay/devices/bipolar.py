"""npn13G2 cell parts."""

from __future__ import annotations

from henlay import kit
from henlay.cell import Port
from henlay.devices import npn, ring

MAX_UNITS = 8
# Bench collector current: 10 uA an emitter, near the npn13G2's peak of beta.
EMITTER_UA = 10.0


def check_common(params) -> None:
    """Refuse a set the row can't draw, naming the parameter."""
    kit.npn13g2(params.nx)
    if not isinstance(params.dummies, bool):
        raise ValueError(f"dummies = {params.dummies!r}: must be true or false")
    from henlay.devices import mos
    mos.check_current(params.current)
    if params.ring not in ("none", "substrate"):
        raise ValueError(f"ring = {params.ring!r}: an npn cell takes none or substrate; it "
                         f"has no well net for an n-well ring")
    ring.check_choice(params.ring, "nmos")


def dummy_places(params, places: list) -> list:
    return [""] + places + [""] if params.dummies else places


def vss() -> Port:
    return Port("VSS", "ground", "Metal1")


def rail_limit(row: npn.Row, rail_ma: float) -> None:
    """Refuse an emitter current the devices' rings can't take to the rail."""
    most = 0.5 * 1.0     # the 0.5 um Metal1 ring at the kit's 1 mA/um
    if rail_ma > most:
        raise ValueError(f"current: the emitters return {rail_ma:.3g} mA through the rings' "
                         f"Metal1, above {most:g} mA; lower the current")
