"""ngspice runs with the kit's models."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# A run is one op or a short loop of them; a run this long has hung.
TIMEOUT_S = 600


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models").is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def spiceinit() -> str:
    """One thread, the kit's model folder on the source path, its PSP103 models and the
    r3_cmc model of its resistors."""
    folder = kit()
    return "\n".join([
        "* ngspice start-up for henlay's own runs",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {folder / 'models'} )",
        f"osdi '{folder / 'osdi' / 'psp103.osdi'}'",
        f"osdi '{folder / 'osdi' / 'psp103_nqs.osdi'}'",
        f"osdi '{folder / 'osdi' / 'r3_cmc.osdi'}'",
        ""])


def run(deck: str, folder: Path, names: list) -> dict:
    """Run a deck in its own folder and return the figures it prints as name = value.
    A failed run or a figure not printed raises RuntimeError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                              capture_output=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice timed out after {TIMEOUT_S} s in {folder}") from None
    (folder / "run.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exit code {done.returncode} (log: {folder / 'run.txt'})")
    found = {}
    for name, value in FIGURE.findall(done.stdout):
        found.setdefault(name, []).append(float(value))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)} (log: {folder / 'run.txt'})")
    return {name: found[name] for name in names}
