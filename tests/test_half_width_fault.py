"""Half-width input fault tests."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "half_width_input.patch"
CASE = """[[case]]
name = "rr_opamp_input_n"
cell = "pair_centroid"
params = {type = "nmos", w = 5.0, l = 1.0, units = 4, current = 1.75}
"""
DEVICE = re.compile(r"^X(M[AB]) \S+ \S+ \S+ \S+ sg13_lv_nmos w=(\S+) l=\S+ ng=(\d+)", re.M)


def run(command, folder):
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done


def devices(folder):
    text = (folder / "build" / "views" / "spice" / "rr_opamp_input_n.spice").read_text()
    return {name: (w, int(ng)) for name, w, ng in DEVICE.findall(text)}


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    print(first)
    assert first.startswith("Deliberate test bug")


def test_fault_reaches_schematic_and_layout_alike(tmp_path):
    """Apply the patch to a copy of the library, build the op-amp's nmos input pair there,
    and run the kit's KLayout LVS on it: MB at half width in both views, and clean."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "henlay", copy / "henlay", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", copy / "signoff" / "pending")
    (copy / "sweep.toml").write_text(CASE)

    # Build the intact pair first, then patch and build again
    assert run([sys.executable, "-m", "henlay.build", "sweep.toml", "--out", "build"],
               copy).returncode == 0
    assert devices(copy) == {"MA": ("40u", 8), "MB": ("40u", 8)}
    patched = run(["patch", "-p1", "-i", str(PATCH)], copy)
    assert patched.returncode == 0
    assert run([sys.executable, "-m", "henlay.build", "sweep.toml", "--out", "build"],
               copy).returncode == 0
    assert devices(copy) == {"MA": ("40u", 8), "MB": ("20u", 4)}

    # Compare the patched layout with the patched schematic by the kit's LVS
    lvs = run([sys.executable, "-m", "henlay.check.klvs", "sweep.toml", "--build", "build",
               "--jobs", "1"], copy)
    assert lvs.returncode == 0
    assert "PASS rr_opamp_input_n" in lvs.stdout
