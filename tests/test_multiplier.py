"""No m= on the project's own subcircuits."""

from pathlib import Path

import pytest

from henlay import build, sweep
from henlay.views import spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks" / "rr_opamp" / "sizes.toml"
CASES = sweep.load_all(sweep.sweep_files(ROOT) + [SIZES])
OWN = {case.name for case in CASES} | {"rr_opamp"}


def netlists(*folders):
    files = []
    for folder, pattern in folders:
        files += sorted(Path(folder).glob(pattern))
    return files


def test_a_multiplied_own_instance_is_found_and_kit_devices_are_not():
    text = ("XA in out 0 mirror_simple_n_min m=2\n"
            "XB in out 0 mirror_simple_n_min\n"
            "XC d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            "xd in out 0 mirror_simple_n_min M=4\n")
    found = spice.multiplied_instances(text, OWN)
    assert found == ["XA in out 0 mirror_simple_n_min m=2", "xd in out 0 mirror_simple_n_min M=4"]


@pytest.mark.parametrize("path", netlists((ROOT / "views" / "spice", "*.spice"),
                                          (ROOT / "signoff" / "benches", "*.sp"),
                                          (ROOT / "blocks" / "rr_opamp" / "benches", "*.sp")),
                         ids=lambda path: path.name)
def test_committed_views_and_decks_repeat_instead_of_multiplying(path):
    print("reading", path.name)
    assert spice.multiplied_instances(path.read_text(), OWN) == []


def test_fresh_views_repeat_instead_of_multiplying(tmp_path):
    tally = build.run([case for case in CASES if case.drawn], tmp_path, ("spice", "cdl"))
    assert tally.faults == []
    files = netlists((tmp_path / "views" / "spice", "*.spice"), (tmp_path / "cdl", "*.cdl"))
    assert len(files) >= 2 * len([case for case in CASES if case.drawn])
    for path in files:
        assert spice.multiplied_instances(path.read_text(), OWN) == [], path.name
