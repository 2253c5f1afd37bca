"""Subcircuit writer: the SPICE form (kit devices are subcircuits, X prefix, for ngspice
and signoff) and the CDL form (M prefix, for the kit's KLayout LVS deck).

A device is a dict with name, model, d, g, s, b, w (um per finger), l (um), ng (fingers).
w in the netlist is the total width w x ng, as the kit's models and decks take it.
"""

from __future__ import annotations

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
KEYS = ("name", "model", "d", "g", "s", "b", "w", "l", "ng")


def um(v: float) -> str:
    """A length in um as the shortest exact decimal with a 'u' suffix."""
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    if float(s) != round(v, 4) or v <= 0:
        raise ValueError(f"length {v!r} um cannot be written")
    return s + "u"


def _check(name: str, ports: list, devices: list) -> None:
    if not name or not NAME.match(name):
        raise ValueError(f"subcircuit name {name!r} is not a SPICE name")
    if not ports:
        raise ValueError(f"{name}: no ports")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{name}: a port is repeated in {ports}")
    for p in ports:
        if not NAME.match(str(p)):
            raise ValueError(f"{name}: port {p!r} is not a SPICE name")
    if not devices:
        raise ValueError(f"{name}: no devices")
    seen = set()
    for dev in devices:
        missing = [k for k in KEYS if k not in dev]
        if missing:
            raise ValueError(f"{name}: device {dev.get('name', '?')} lacks {missing}")
        if dev["model"] not in MOS_MODELS:
            raise ValueError(f"{name}: device {dev['name']}: unknown model {dev['model']!r}")
        for k in ("name", "d", "g", "s", "b"):
            if not NAME.match(str(dev[k])):
                raise ValueError(f"{name}: device {dev['name']}: {k} = {dev[k]!r} is not a name")
        if dev["name"] in seen:
            raise ValueError(f"{name}: device name {dev['name']} is repeated")
        seen.add(dev["name"])
        ng = dev["ng"]
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            raise ValueError(f"{name}: device {dev['name']}: ng = {ng!r} must be a positive integer")
        for k in ("w", "l"):
            if not isinstance(dev[k], (int, float)) or dev[k] <= 0:
                raise ValueError(f"{name}: device {dev['name']}: {k} = {dev[k]!r} must be > 0 um")


def subckt(name: str, ports: list, devices: list, form: str = "spice", header: str = "") -> str:
    """One .subckt as text. form 'spice' (X kit subcircuits) or 'cdl' (M devices)."""
    if form not in ("spice", "cdl"):
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")
    _check(name, ports, devices)
    out = []
    if header:
        out += ["* " + line if line else "*" for line in header.splitlines()]
    out.append(f".subckt {name} {' '.join(ports)}")
    for dev in devices:
        w = um(dev["w"] * dev["ng"])
        l = um(dev["l"])
        if form == "spice":
            out.append(f"X{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} "
                       f"w={w} l={l} ng={dev['ng']} m=1")
        else:
            out.append(f"M{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} "
                       f"W={w} L={l} ng={dev['ng']} m=1")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def read_ports(text: str) -> tuple:
    """Name and ports of the first .subckt line of a netlist; fails if there is none."""
    for line in text.splitlines():
        m = SUBCKT.match(line)
        if m:
            ports = [t for t in m.group(2).split() if "=" not in t]
            return m.group(1), ports
    raise ValueError("no .subckt line in the netlist")
