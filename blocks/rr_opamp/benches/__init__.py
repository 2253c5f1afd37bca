"""rr_opamp benches."""

# The kit's models at tt and 27 C, as signoff sets them at the corner tt.
TT_MODELS = (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", ".lib cornerHBT.lib hbt_typ", ".temp 27")

import re
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
# Decks here read the schematic's devices; signoff renumbers them after extraction.
SCHEMATIC_ONLY = FOLDER / "schematic"
DEVICE = re.compile(r"@[a-z]", re.I)
INNER = re.compile(r"\bv\(\s*x\w*\.([\w.]+)\s*\)", re.I)


def code(text: str) -> list:
    """The deck's lines without its title and comments."""
    lines = text.splitlines()[1:]
    return [line.split(";")[0] for line in lines if not line.lstrip().startswith("*")]


def device_reads(text: str) -> list:
    """Lines of a deck that read a device's quantity (@...)."""
    return [line for line in code(text) if DEVICE.search(line)]


def inner_nets(text: str) -> set:
    """Nets inside an instance that a deck probes, as v(xdut.net)."""
    return {net for line in code(text) for net in INNER.findall(line)}
