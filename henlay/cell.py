"""Cell protocol and registry."""

from __future__ import annotations

import dataclasses
import importlib
import math
import pkgutil
import typing
from dataclasses import dataclass

import klayout.db as kdb

from henlay.tech import DBU_UM

# Port directions: signals left (in) and right (out, inout), supplies top and bottom.
DIRECTIONS = ("in", "out", "inout", "power", "ground")
PORT_LAYERS = ("Metal1", "Metal2", "Metal5", "TopMetal1")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    layer: str


@dataclass
class Drawn:
    """What draw() returns: drawn devices, a labelled shape per port, the extent."""
    devices: list
    buses: dict
    bbox: kdb.Box = None


class Cell:
    """A primitive: its parameters, ports, schematic, matched groups and drawing.

    A subclass sets `name`, `Params` (a frozen dataclass) and `about`, and gives
    check(), ports(), schematic(), groups() and draw(top, params).
    """

    name = ""
    Params = None
    about = ""
    parasitics = "rc"          # signoff's extraction; "c" where Magic's R extraction fails
    devices = "mos"            # the kit's device family for the corners: mos, hbt or passive

    def check(self, params) -> None:
        """Refuse a set that the drawer can't draw, naming the parameter."""

    def ports(self, params) -> list:
        raise NotImplementedError

    def schematic(self, params) -> list:
        raise NotImplementedError

    def groups(self, params) -> dict:
        raise NotImplementedError

    def draw(self, top: kdb.Cell, params) -> Drawn:
        raise NotImplementedError

    def kit_variants(self, params) -> list:
        """The kit PCell variants (henlay.kit.Variant) the drawing places."""
        return []

    def ring_kind(self, params) -> str:
        """The guard ring the cell holds: "", "substrate" or "nwell"."""
        choice = getattr(params, "ring", "none")
        return "" if choice == "none" else choice

    def from_dict(self, values: dict):
        """Parameters from a sweep entry: unknown keys, wrong types and non-finite
        numbers are refused, naming the parameter."""
        if not isinstance(values, dict):
            raise ValueError(f"{self.name}: parameters must be a table, got {values!r}")
        known = [f.name for f in dataclasses.fields(self.Params)]
        extra = sorted(set(values) - set(known))
        if extra:
            raise ValueError(f"{self.name}: unknown parameter(s) {extra}; known: {known}")
        hints = typing.get_type_hints(self.Params)
        for key, value in values.items():
            _check_type(key, value, hints[key])
        params = self.Params(**values)
        self.check(params)
        return params

    def layout(self, params, top_name: str) -> tuple:
        """A new layout holding one top cell drawn with these parameters."""
        self.check(params)
        layout = kdb.Layout()
        layout.dbu = DBU_UM
        top = layout.create_cell(top_name)
        drawn = self.draw(top, params)
        return layout, drawn


def _check_type(key: str, value, kind) -> None:
    if kind is bool:
        if not isinstance(value, bool):
            raise ValueError(f"{key} = {value!r}: must be true or false")
    elif kind is int:
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"{key} = {value!r}: must be an integer")
    elif kind is float:
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{key} = {value!r}: must be a number")
        if not math.isfinite(value):
            raise ValueError(f"{key} = {value!r}: must be a finite number")
    elif kind is str:
        if not isinstance(value, str):
            raise ValueError(f"{key} = {value!r}: must be a string")


REGISTRY: dict = {}


def register(cls):
    """Class decorator: one instance of the cell joins the registry under its name."""
    if not cls.name or not dataclasses.is_dataclass(cls.Params):
        raise TypeError(f"{cls.__name__}: a cell needs a name and a dataclass Params")
    if cls.name in REGISTRY:
        raise TypeError(f"cell {cls.name!r} is registered twice")
    REGISTRY[cls.name] = cls()
    return cls


def cells() -> dict:
    """Every cell of henlay/cells, by name."""
    import henlay.cells as package
    for module in pkgutil.iter_modules(package.__path__):
        importlib.import_module(f"henlay.cells.{module.name}")
    return dict(REGISTRY)


def get(name: str) -> Cell:
    known = cells()
    if name not in known:
        raise ValueError(f"unknown cell {name!r}; known: {sorted(known)}")
    return known[name]


def label(top: kdb.Cell, drawn: Drawn, ports: list) -> None:
    """Label every port on its layer over the shape the drawing gives for it."""
    from henlay import geom
    for port in ports:
        if port.name not in drawn.buses:
            raise ValueError(f"port {port.name} has no drawn shape")
        metal, shape = drawn.buses[port.name]
        if metal != port.layer:
            raise ValueError(f"port {port.name} is drawn on {metal}, its record says {port.layer}")
        geom.pin(top, metal, port.name, shape)
