"""rr_opamp benches."""

import re
from pathlib import Path


def models(mos: str = "tt", hbt: str = "typ", mismatch: bool = False) -> list:
    """The kit's libraries at a MOS and an HBT corner and 27 C, as signoff sets them; with
    mismatch, the mismatch section of each."""
    tail = "_mismatch" if mismatch else ""
    return [f".lib cornerMOSlv.lib mos_{mos}{tail}", f".lib cornerRES.lib res_typ{tail}",
            f".lib cornerCAP.lib cap_typ{tail}", f".lib cornerHBT.lib hbt_{hbt}{tail}",
            ".temp 27"]


# The kit's models at tt and 27 C, as signoff sets them at the corner tt.
TT_MODELS = tuple(models())


def deck(bench: Path, head: str) -> str:
    """A bench deck as signoff runs it: its title line, the header, then its body."""
    title, body = Path(bench).read_text().split("\n", 1)
    return "\n".join([title, head, body])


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
