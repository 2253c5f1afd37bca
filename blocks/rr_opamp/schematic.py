"""xschem schematic writer."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# The block's ports in .subckt order, each with its xschem pin symbol.
PORTS = (("VDD", "iopin.sym"), ("VSS", "iopin.sym"), ("INP", "ipin.sym"),
         ("INN", "ipin.sym"), ("OUT", "opin.sym"))
KIT_FOLDER = Path("ihp-sg13g2", "libs.tech", "xschem")
PIN = re.compile(r"^B 5 ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) \{name=(\w+)[ }]", re.M)
# Place the parts on a grid of this pitch (xschem units), this many a row.
PITCH_X, PITCH_Y, PER_ROW = 400, 300, 8


@dataclass(frozen=True)
class Part:
    """One instance: its name, its symbol (a kit symbol such as sg13g2_pr/sg13_lv_nmos.sym,
    or a sized primitive's NAME.sym), the net on each pin, and its attributes."""
    name: str
    symbol: str
    pins: dict
    values: dict = field(default_factory=dict)


def kit_symbol(symbol: str) -> str:
    """The text of a kit symbol under PDK_ROOT; a missing one fails, naming it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT_FOLDER / symbol
    try:
        return path.read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's symbol {path}: {error}") from None


def pins_of(text: str, symbol: str) -> dict:
    """Each pin's centre (x, y) in a symbol's text."""
    found = {}
    for x0, y0, x1, y1, name in PIN.findall(text):
        found[name] = ((float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2)
    if not found:
        raise ValueError(f"symbol {symbol} has no pins")
    return found


def number(value: float) -> str:
    return f"{value:g}"


def write(parts: list, symbols: dict, title: str) -> str:
    """The schematic: the port pins, then every part with a net label on each of its
    pins. `symbols` maps each part's symbol to its text, for the pins' places."""
    names = [part.name for part in parts]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"part names {repeated} are repeated")
    lines = ["v {xschem version=3.4.7 file_version=1.2", f"* {title}", "}", "G {}", "K {}",
             "V {}", "S {}", "E {}"]
    for index, (port, symbol) in enumerate(PORTS):
        lines.append(f"C {{{symbol}}} {-PITCH_X} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, part in enumerate(parts):
        if part.symbol not in symbols:
            raise ValueError(f"part {part.name}: no text for symbol {part.symbol}")
        pins = pins_of(symbols[part.symbol], part.symbol)
        missing = sorted(set(pins) - set(part.pins))
        extra = sorted(set(part.pins) - set(pins))
        if missing or extra:
            raise ValueError(f"part {part.name} ({part.symbol}): pins {missing} have no net"
                             f"{'' if not extra else f', and {extra} are not its pins'}")
        x, y = (index % PER_ROW) * PITCH_X, (index // PER_ROW) * PITCH_Y
        values = " ".join(f"{key}={value}" for key, value in part.values.items())
        lines.append(f"C {{{part.symbol}}} {x} {y} 0 0 {{name={part.name}"
                     f"{' ' + values if values else ''}}}")
        for pin, (px, py) in pins.items():
            label += 1
            lines.append(f"C {{lab_pin.sym}} {number(x + px)} {number(y + py)} 0 0 "
                         f"{{name=l{label} lab={part.pins[pin]}}}")
    return "\n".join(lines) + "\n"
