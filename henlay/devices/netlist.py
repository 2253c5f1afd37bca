"""Device records and their netlist lines."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def um(value: float) -> str:
    """A length in um as the shortest exact decimal with a 'u' suffix."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"length {value!r} um cannot be written")
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    if float(text) != round(value, 4) or value <= 0:
        raise ValueError(f"length {value!r} um cannot be written")
    return text + "u"


@dataclass(frozen=True)
class Mos:
    """One sg13_lv MOS device of ng fingers, w per finger (um)."""
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int

    def check(self) -> None:
        if not NAME.match(str(self.name)):
            raise ValueError(f"device name {self.name!r} is not a SPICE name")
        if self.model not in MOS_MODELS:
            raise ValueError(f"device {self.name}: unknown model {self.model!r}")
        for terminal in ("d", "g", "s", "b"):
            net = getattr(self, terminal)
            if not NAME.match(str(net)):
                raise ValueError(f"device {self.name}: {terminal} = {net!r} is not a net name")
        if not isinstance(self.ng, int) or isinstance(self.ng, bool) or self.ng < 1:
            raise ValueError(f"device {self.name}: ng = {self.ng!r} must be a positive integer")
        for key in ("w", "l"):
            value = getattr(self, key)
            if (not isinstance(value, (int, float)) or isinstance(value, bool)
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"device {self.name}: {key} = {value!r} must be a length > 0 um")

    @property
    def shorted(self) -> bool:
        """Drain, gate and source on one net: a tied-off dummy."""
        return len({self.d, self.g, self.s}) == 1

    @property
    def area_um2(self) -> float:
        return self.w * self.ng * self.l

    def line(self, form: str) -> str:
        """The instance line: 'spice' (X, kit subcircuit) or 'cdl' (M, for the KLayout deck)."""
        self.check()
        total = um(self.w * self.ng)
        if form == "spice":
            return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                    f"w={total} l={um(self.l)} ng={self.ng} m=1")
        if form == "cdl":
            return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                    f"W={total} L={um(self.l)} ng={self.ng} m=1")
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")
