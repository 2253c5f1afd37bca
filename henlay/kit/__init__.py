"""Kit PCell variants."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from henlay.tech import DBU_UM

EXPORTER = Path(__file__).with_name("export.py")
# A KLayout process start takes about 3 s; one that runs this long has hung.
TIMEOUT_S = 600
FOLDER = Path("build", "kit")          # the cache; henlay.build points it at its output

# The kit's npn13G2: its KLayout LVS extracts only a 0.07 um x 0.9 um emitter.
NPN_NX = (1, 10)
NPN_EMITTER = {"le": "0.9u", "we": "0.07u"}


class ExportError(RuntimeError):
    """The KLayout process failed, wrote nothing, or wrote a cell of another name."""


@dataclass(frozen=True)
class Variant:
    device: str
    params: tuple                      # (name, value) pairs, sorted

    @property
    def name(self) -> str:
        """The cell name: the device and its parameters, spelt for a file name."""
        parts = [self.device] + [f"{key}_{value}" for key, value in self.params]
        return re.sub(r"[^A-Za-z0-9_]", "p", "__".join(parts))

    @property
    def values(self) -> dict:
        return dict(self.params)


def npn13g2(nx: int, le: str = NPN_EMITTER["le"], we: str = NPN_EMITTER["we"]) -> Variant:
    """An npn13G2 of nx emitters; a set the kit draws or extracts wrong is refused."""
    if not isinstance(nx, int) or isinstance(nx, bool) or not NPN_NX[0] <= nx <= NPN_NX[1]:
        raise ValueError(f"nx = {nx!r}: the kit's npn13G2 takes {NPN_NX[0]} to {NPN_NX[1]} "
                         f"emitters")
    for key, value in (("le", le), ("we", we)):
        if value != NPN_EMITTER[key]:
            raise ValueError(f"{key} = {value!r}: the kit's LVS extracts an npn13G2 only with "
                             f"le = {NPN_EMITTER['le']} and we = {NPN_EMITTER['we']}")
    return Variant("npn13G2", tuple(sorted({"Nx": nx, "le": le, "we": we}.items())))


# The kit's rppd and cap_cmim PCells: their least sizes (the kit's tech parameters
# rppd_minW, rppd_minL, rppd_minPS, cmim_minLW) and the largest MIM (cmim_maxC 8 pF at
# 1.5 fF/um2).
RPPD_MIN_UM = {"w": 0.5, "l": 0.5, "ps": 0.18}
CMIM_MIN_UM = 1.14
CMIM_MAX_UM2 = 5333.0


def length(value: float, name: str, least: float) -> str:
    """A length in um as a PCell string; off the 5 nm grid or under its least, refused."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name} = {value!r}: must be a number of um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 5:
        raise ValueError(f"{name} = {value} um is not on the 5 nm grid")
    if value < least:
        raise ValueError(f"{name} = {value} um is below the kit's least {least:g} um")
    return f"{nm / 1000:g}u"


def rppd(w: float, l: float, b: int = 0, ps: float = 0.18) -> Variant:
    """An rppd of width w and segment length l with b bends. The PCell draws an even
    number of bends with a poly space of 0.4 um or more broken, and the segments of a
    bent rppd with l under w overlapping, so those sets are refused."""
    values = {"w": length(w, "w", RPPD_MIN_UM["w"]), "l": length(l, "l", RPPD_MIN_UM["l"]),
              "ps": length(ps, "ps", RPPD_MIN_UM["ps"])}
    if not isinstance(b, int) or isinstance(b, bool) or b < 0:
        raise ValueError(f"b = {b!r}: bends must be an integer of 0 or more")
    if b and b % 2 == 0 and ps >= 0.4:
        raise ValueError(f"b = {b}: the kit's rppd PCell draws an even number of bends with "
                         f"ps = {ps} um (0.4 um or more) broken")
    if b and l < w:
        raise ValueError(f"l = {l} um: the kit's rppd PCell draws the segments of a bent rppd "
                         f"overlapping when l is under w ({w} um)")
    values["b"] = b
    return Variant("rppd", tuple(sorted(values.items())))


def cmim(w: float, l: float) -> Variant:
    """A cap_cmim of w by l; under the kit's least side or above its largest MIM, refused."""
    values = {"w": length(w, "w", CMIM_MIN_UM), "l": length(l, "l", CMIM_MIN_UM)}
    if w * l > CMIM_MAX_UM2:
        raise ValueError(f"w = {w} um, l = {l} um: {w * l:g} um2 is above the kit's largest "
                         f"cap_cmim, {CMIM_MAX_UM2:g} um2 (8 pF)")
    return Variant("cmim", tuple(sorted(values.items())))


def klayout() -> str:
    found = shutil.which("klayout")
    if not found:
        raise ExportError("the KLayout binary (klayout) is not on PATH; the kit's PCells run "
                          "only inside it")
    return found


def kit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExportError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not path.is_dir():
        raise ExportError(f"no KLayout set-up of the kit under {path}")
    return path


def path(variant: Variant, folder: Path = None) -> Path:
    return Path(folder or FOLDER) / f"{variant.name}.gds"


def ensure(variants: list, folder: Path = None) -> int:
    """Export every variant not yet in the folder, all in one KLayout process; return the
    number exported. A failed process, a missing file or a cell of another name fails,
    with the process's log."""
    folder = Path(folder or FOLDER)
    missing = list(dict.fromkeys(v for v in variants if not path(v, folder).is_file()))
    if not missing:
        return 0
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "request.json"
    request.write_text(json.dumps({
        "out": str(folder.resolve()),
        "variants": [dict(name=v.name, device=v.device, params=v.values) for v in missing]},
        indent=1))
    command = [klayout(), "-zz", "-rd", f"request_file={request.resolve()}",
               "-r", str(EXPORTER)]
    env = dict(os.environ, KLAYOUT_PATH=str(kit_path()))
    print(f"kit: exporting {len(missing)} variant(s) in one KLayout process", flush=True)
    try:
        done = subprocess.run(command, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExportError(f"KLayout timed out after {TIMEOUT_S} s exporting "
                          f"{', '.join(v.name for v in missing)}") from None
    log = folder / "export.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExportError(f"KLayout exit code {done.returncode} exporting kit PCells; its "
                          f"log:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    for variant in missing:
        check(variant, folder, log)
    return len(missing)


def check(variant: Variant, folder: Path, log: Path) -> None:
    """The exported file holds one top cell of the variant's name, with shapes."""
    file = path(variant, folder)
    if not file.is_file():
        raise ExportError(f"KLayout wrote no {file}; its log ({log}):\n"
                          f"{log.read_text().strip()[-2000:]}")
    layout = kdb.Layout()
    layout.read(str(file))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [variant.name]:
        file.unlink()
        raise ExportError(f"{file} holds the cell(s) {tops}, not {variant.name}")
    if layout.top_cell().bbox().empty():
        file.unlink()
        raise ExportError(f"{file} holds an empty cell {variant.name}")


def place(top: kdb.Cell, variant: Variant, folder: Path = None) -> kdb.Cell:
    """The variant's cell in top's layout, read from the cache once per layout; export
    it first if it is missing."""
    layout = top.layout()
    found = layout.cell(variant.name)
    if found is not None:
        return found
    ensure([variant], folder)
    source = kdb.Layout()
    source.read(str(path(variant, folder)))
    if abs(source.dbu - DBU_UM) > 1e-12:
        raise ExportError(f"{variant.name}: database unit {source.dbu}, not {DBU_UM}")
    cell = layout.create_cell(variant.name)
    cell.copy_tree(source.top_cell())
    return cell
