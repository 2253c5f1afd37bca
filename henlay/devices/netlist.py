"""Device records and their netlist lines."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TIE_MODELS = ("ptap1", "ntap1")
# The kit's tie labels name the tie's second net: sub! for the substrate, well for an
# NWell.
TIE_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*!?$")
# The gate a two-terminal device shows the placement checker: its body, which no wire
# of the layout reaches.
BODY = "(body)"


def decimal(value: float, places: int, what: str) -> str:
    """A positive value as the shortest decimal of at most `places` places that reads
    back as the value; anything else is refused, naming what it is."""
    if (not isinstance(value, (int, float)) or isinstance(value, bool)
            or not math.isfinite(value) or value <= 0):
        raise ValueError(f"{what} {value!r} cannot be written")
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    if not math.isclose(float(text), value, rel_tol=1e-12):
        raise ValueError(f"{what} {value!r} cannot be written")
    return text


def um(value: float) -> str:
    """A length in um with a 'u' suffix."""
    return decimal(value, 4, "length (um)") + "u"


def um2(value: float) -> str:
    """An area in um2 with a 'p' suffix (1 um2 = 1p m2)."""
    return decimal(value, 6, "area (um2)") + "p"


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


@dataclass(frozen=True)
class Tie:
    """One kit tie (ptap1 or ntap1) from the tie net to the substrate or well: the tie's
    Activ area a (um2) and perimeter p (um), holes included."""
    name: str
    model: str
    tie: str
    well: str
    a: float
    p: float

    def check(self) -> None:
        if not NAME.match(str(self.name)):
            raise ValueError(f"device name {self.name!r} is not a SPICE name")
        if self.model not in TIE_MODELS:
            raise ValueError(f"device {self.name}: unknown model {self.model!r}")
        for terminal in ("tie", "well"):
            net = getattr(self, terminal)
            if not TIE_NET.match(str(net)):
                raise ValueError(f"device {self.name}: {terminal} = {net!r} is not a net name")
        for key in ("a", "p"):
            value = getattr(self, key)
            if (not isinstance(value, (int, float)) or isinstance(value, bool)
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"device {self.name}: {key} = {value!r} must be above 0")

    @property
    def shorted(self) -> bool:
        return False

    def line(self, form: str) -> str:
        """The CDL line, read by the kit's KLayout deck as its tie device. A tie has no
        SPICE line."""
        self.check()
        if form == "cdl":
            return (f"R{self.name} {self.tie} {self.well} {self.model} "
                    f"A={um2(self.a)} P={um(self.p)}")
        if form == "spice":
            raise ValueError(f"device {self.name}: a {self.model} tie has no SPICE line")
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")


NPN_MODELS = ("npn13G2",)


@dataclass(frozen=True)
class Npn:
    """`count` kit npn13G2 devices of nx emitters in parallel, written as that many
    instances, each with its own mismatch; the substrate terminal on sub."""
    name: str
    model: str
    c: str
    b: str
    e: str
    sub: str
    nx: int
    count: int = 1

    # The base is the control terminal and the collector and emitter the two ends, as a
    # MOS device's gate, drain and source, for the placement checker.
    @property
    def g(self) -> str:
        return self.b

    @property
    def d(self) -> str:
        return self.c

    @property
    def s(self) -> str:
        return self.e

    def check(self) -> None:
        if not NAME.match(str(self.name)):
            raise ValueError(f"device name {self.name!r} is not a SPICE name")
        if self.model not in NPN_MODELS:
            raise ValueError(f"device {self.name}: unknown model {self.model!r}")
        for terminal in ("c", "b", "e", "sub"):
            net = getattr(self, terminal)
            if not NAME.match(str(net)):
                raise ValueError(f"device {self.name}: {terminal} = {net!r} is not a net name")
        for key in ("nx", "count"):
            value = getattr(self, key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"device {self.name}: {key} = {value!r} must be a positive "
                                 f"integer")

    @property
    def shorted(self) -> bool:
        """Collector, base and emitter on one net: a tied-off dummy."""
        return len({self.c, self.b, self.e}) == 1

    def line(self, form: str) -> str:
        """The instance line: 'spice' (X, the kit's subcircuit, as its xschem symbol
        writes it) or 'cdl' (Q with the emitter the kit's LVS extracts)."""
        self.check()
        pins = f"{self.c} {self.b} {self.e} {self.sub}"
        names = [self.name] if self.count == 1 else [f"{self.name}_{index + 1}"
                                                     for index in range(self.count)]
        if form == "spice":
            return "\n".join(f"X{name} {pins} {self.model} Nx={self.nx}" for name in names)
        if form == "cdl":
            return "\n".join(f"Q{name} {pins} {self.model} le=0.9u we=0.07u Nx={self.nx} m=1"
                             for name in names)
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")


def repeated(name: str, count: int) -> list:
    """Instance names of `count` devices in parallel, each its own instance."""
    return [name] if count == 1 else [f"{name}_{index + 1}" for index in range(count)]


def check_record(record, nets: tuple, sizes: tuple) -> None:
    if not NAME.match(str(record.name)):
        raise ValueError(f"device name {record.name!r} is not a SPICE name")
    for terminal in nets:
        net = getattr(record, terminal)
        if not NAME.match(str(net)):
            raise ValueError(f"device {record.name}: {terminal} = {net!r} is not a net name")
    for key in sizes:
        value = getattr(record, key)
        if (not isinstance(value, (int, float)) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"device {record.name}: {key} = {value!r} must be a length > 0 um")
    if not isinstance(record.count, int) or isinstance(record.count, bool) or record.count < 1:
        raise ValueError(f"device {record.name}: count = {record.count!r} must be a positive "
                         f"integer")


@dataclass(frozen=True)
class Rppd:
    """`count` kit rppd resistors of w by l (um) in parallel, from a to b, body on sub."""
    name: str
    a: str
    b: str
    sub: str
    w: float
    l: float
    count: int = 1

    # The body stands in for the gate and the two ends for the drain and source, for the
    # placement checker.
    @property
    def g(self) -> str:
        return BODY

    @property
    def d(self) -> str:
        return self.a

    @property
    def s(self) -> str:
        return self.b

    def check(self) -> None:
        check_record(self, ("a", "b", "sub"), ("w", "l"))

    @property
    def shorted(self) -> bool:
        return self.a == self.b

    def line(self, form: str) -> str:
        """'spice' (X, the kit's subcircuit, as its xschem symbol writes it) or 'cdl' (R
        with its body node, as the kit's KLayout deck reads it)."""
        self.check()
        size = f"w={um(self.w)} l={um(self.l)}"
        pins = f"{self.a} {self.b} {self.sub}"
        if form == "spice":
            return "\n".join(f"X{name} {pins} rppd {size} m=1 b=0"
                             for name in repeated(self.name, self.count))
        if form == "cdl":
            return "\n".join(f"R{name} {pins} rppd {size} b=0 m=1"
                             for name in repeated(self.name, self.count))
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")


@dataclass(frozen=True)
class Cmim:
    """`count` kit cap_cmim capacitors of w by l (um) in parallel; plus is the top plate."""
    name: str
    plus: str
    minus: str
    w: float
    l: float
    count: int = 1

    # The top plate stands for a MOS device's gate and the bottom plate for both its
    # ends, for the placement checker.
    @property
    def g(self) -> str:
        return self.plus

    @property
    def d(self) -> str:
        return self.minus

    @property
    def s(self) -> str:
        return self.minus

    def check(self) -> None:
        check_record(self, ("plus", "minus"), ("w", "l"))

    @property
    def shorted(self) -> bool:
        return self.plus == self.minus

    def line(self, form: str) -> str:
        """'spice' (X, the kit's subcircuit) or 'cdl' (C, top plate first)."""
        self.check()
        size = f"w={um(self.w)} l={um(self.l)} m=1"
        letter = {"spice": "X", "cdl": "C"}.get(form)
        if letter is None:
            raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")
        return "\n".join(f"{letter}{name} {self.plus} {self.minus} cap_cmim {size}"
                         for name in repeated(self.name, self.count))
