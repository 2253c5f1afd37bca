"""Subcircuit writer: SPICE and CDL forms."""

from __future__ import annotations

import re

from henlay.devices.netlist import NAME, Cmim, Mos, Npn, Rppd, Tie

FORMS = ("spice", "cdl")


def subckt(name: str, ports: list, devices: list, form: str = "spice", header: str = "",
           empty: bool = False) -> str:
    """One .subckt as text. The SPICE form instances the kit's subcircuits (X), the CDL
    form its devices (M, and R for a tie), for the kit's KLayout LVS deck. Only a cell
    without devices in this form, such as a guard ring in SPICE, passes empty = True."""
    if form not in FORMS:
        raise ValueError(f"form {form!r}: must be 'spice' or 'cdl'")
    if not name or not NAME.match(name):
        raise ValueError(f"subcircuit name {name!r} is not a SPICE name")
    if not ports:
        raise ValueError(f"{name}: no ports")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{name}: a port is repeated in {ports}")
    for port in ports:
        if not NAME.match(str(port)):
            raise ValueError(f"{name}: port {port!r} is not a SPICE name")
    seen = set()
    for device in devices:
        if not isinstance(device, (Cmim, Mos, Npn, Rppd, Tie)):
            raise ValueError(f"{name}: {device!r} is not a device record")
        if device.name in seen:
            raise ValueError(f"{name}: device name {device.name} is repeated")
        seen.add(device.name)

    # Leave ties out of SPICE: a tie only joins its net to the substrate or well, which
    # the kit's MOS models don't hold as a node.
    if form == "spice":
        devices = [device for device in devices if not isinstance(device, Tie)]
    if not devices and not empty:
        raise ValueError(f"{name}: no devices")

    lines = []
    if header:
        lines += ["* " + line if line else "*" for line in header.splitlines()]
    lines.append(f".subckt {name} {' '.join(ports)}")
    try:
        lines += [device.line(form) for device in devices]
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def read_ports(text: str) -> tuple:
    """Name and ports of the first .subckt line of a netlist; fails if there is none."""
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            ports = [token for token in match.group(2).split() if "=" not in token]
            return match.group(1), ports
    raise ValueError("no .subckt line in the netlist")


def multiplied_instances(text: str, own: set) -> list:
    """Instance lines of the project's own subcircuits that carry m=.

    ngspice can drop m on a subcircuit instance without a word, so an own subcircuit
    is repeated instead. Kit devices (sg13_lv_nmos and the like) keep their m=1.
    """
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx":
            continue
        names = [token for token in tokens[1:] if "=" not in token]
        params = [token.split("=", 1)[0].lower() for token in tokens[1:] if "=" in token]
        if names and names[-1] in own and "m" in params:
            found.append(line)
    return found
