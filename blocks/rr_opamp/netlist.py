"""rr_opamp netlist from its schematic."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from blocks.rr_opamp.schematic import KIT_FOLDER, PORTS
from henlay.views import spice

SCHEMATIC = Path("blocks", "rr_opamp", "rr_opamp.sch")
NAME = "rr_opamp"
# A batch netlist of this block takes about a second; one this long has hung.
TIMEOUT_S = 300
HEADER = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.M | re.I)


class NetlistError(RuntimeError):
    """xschem is missing, failed, or wrote no netlist of the block's ports."""


def devices() -> Path:
    exe = shutil.which("xschem")
    if not exe:
        raise NetlistError("xschem is not on PATH")
    folder = Path(exe).resolve().parents[1] / "share" / "xschem" / "xschem_library" / "devices"
    if not (folder / "lab_pin.sym").is_file():
        raise NetlistError(f"no xschem devices (lab_pin.sym) in {folder}")
    return folder


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    folder = Path(root) / KIT_FOLDER
    if not (folder / "sg13g2_pr").is_dir():
        raise NetlistError(f"no kit symbols (sg13g2_pr) under {folder}")
    return folder


def check(text: str) -> None:
    """The first .subckt is the block with its ports in order; every instance's
    subcircuit is defined in the netlist or is a kit device; no instance of the
    project's own subcircuits carries m= (a multiplier would hide the drawn units)."""
    match = HEADER.search(text)
    ports = " ".join(port for port, _ in PORTS)
    if not match or match.group(1) != NAME or match.group(2).split() != ports.split():
        found = match.group(0) if match else "no .subckt line"
        raise NetlistError(f"the netlist's first .subckt is {found!r}, expected "
                           f"'.subckt {NAME} {ports}'")
    own = {name for name, _ in HEADER.findall(text)}
    defined = {name.lower() for name in own}
    kit_models = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd", "cap_cmim"}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        model = next((word for word in reversed(words) if "=" not in word), "")
        if model.lower() not in defined | kit_models:
            raise NetlistError(f"instance {words[0]} uses subcircuit {model}, which the "
                               f"netlist does not define")
    multiplied = spice.multiplied_instances(text, own)
    if multiplied:
        words = multiplied[0].split()
        model = [word for word in words if "=" not in word][-1]
        raise NetlistError(f"instance {words[0]} of the project's {model} carries m=")


def run(build: Path, out: Path, schematic: Path = SCHEMATIC) -> Path:
    """Netlist the schematic into out/rr_opamp.spice and return its path."""
    symbols = Path(build) / "views" / "xschem"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}; run `make sizing` first")
    if not symbols.is_dir():
        raise NetlistError(f"no symbols in {symbols}; run `make` first")
    root = Path.cwd().resolve()
    libraries = ":".join(str(path) for path in (devices(), kit(), symbols.resolve()))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{NAME}.spice"
    path.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="henlay-xschem-") as home:
        (Path(home) / ".xschem").mkdir()
        env = dict(os.environ, HOME=home)
        command = ["xschem", "-q", "-x", "-n", "-s", "--tcl",
                   f"set XSCHEM_LIBRARY_PATH {libraries}; set top_is_subckt 1; "
                   f"set undo_type memory", "-o", str(out.resolve()), "-N", f"{NAME}.spice",
                   str(schematic.resolve())]
        print(f"netlist: xschem on {schematic}", flush=True)
        try:
            result = subprocess.run(command, env=env, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"xschem timed out after {TIMEOUT_S} s") from None
    if result.returncode:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise NetlistError(f"xschem exited {result.returncode}: " + " / ".join(tail))
    if not path.is_file() or not path.stat().st_size:
        raise NetlistError(f"xschem wrote no {path}")

    # Make the paths in xschem's comments relative to the project.
    text = path.read_text()
    for folder in (devices(), kit(), symbols.resolve()):
        text = text.replace(str(folder) + "/", f"{folder.name}/")
    text = text.replace(str(root) + "/", "")
    lines = [f"* {NAME}: netlisted by xschem from {schematic} "
             "(blocks/rr_opamp/netlist.py, make); do not edit."] + text.splitlines()
    text = "\n".join(lines) + "\n"
    check(text)
    path.write_text(text)
    print(f"netlist: {path}", flush=True)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocks.rr_opamp.netlist",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("views/spice"))
    args = parser.parse_args(argv)
    try:
        run(args.build, args.out)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
