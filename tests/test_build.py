"""The sweep builder: the real sweep builds with every refusal as expected; a garbled or
missing sweep fails; a case that misbehaves is reported and fails the build."""

import re
from pathlib import Path

import pytest

from henlay import build

ROOT = Path(__file__).resolve().parents[1]
GOOD = 'name = "m"\ncell = "mirror_simple"\nparams = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1 }\n'


def sweep(tmp_path, text):
    f = tmp_path / "s.toml"
    f.write_text(text)
    return f


def test_the_sweep_builds_every_view(tmp_path):
    faults = build.run(ROOT / "tests" / "cases" / "mirror_simple.toml", tmp_path, build.VIEWS)
    assert faults == []
    cases = build.load_cases(ROOT / "tests" / "cases" / "mirror_simple.toml")
    drawn = [c["name"] for c in cases if "error" not in c]
    assert len(drawn) >= 10
    for n in drawn:
        for f in (f"gds/{n}.gds", f"views/spice/{n}.spice", f"cdl/{n}.cdl", f"views/xschem/{n}.sym"):
            assert (tmp_path / f).stat().st_size > 0, f


def test_cdl_leaves_out_shorted_dummies_and_spice_keeps_them(tmp_path):
    f = sweep(tmp_path, "[[case]]\n" + GOOD)
    assert build.run(f, tmp_path, build.VIEWS) == []
    assert "MDUML" in (tmp_path / "views/spice/m.spice").read_text()
    assert "DUM" not in (tmp_path / "cdl/m.cdl").read_text()


@pytest.mark.parametrize("text,word", [
    ("[[case]\nname=", "cannot read"),
    ("x = 1\n", "no [[case]]"),
    ('[[case]]\nname = "m"\ncell = "mirror_simple"\n', "keys"),
    ("[[case]]\n" + GOOD + "colour = 1\n", "keys"),
    ("[[case]]\n" + GOOD + "[[case]]\n" + GOOD, "repeated"),
])
def test_garbled_sweeps_fail(tmp_path, text, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        build.load_cases(sweep(tmp_path, text))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        build.load_cases(tmp_path / "none.toml")
    assert build.main([str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("extra,word", [
    ('error = "no mirror-symmetric row"\n', "should be refused"),
])
def test_a_drawable_case_marked_refused_is_a_fault(tmp_path, extra, word):
    f = sweep(tmp_path, "[[case]]\n" + GOOD + extra)
    faults = build.run(f, tmp_path, ("spice",))
    assert len(faults) == 1 and word in faults[0]


def test_a_refusal_with_another_message_is_a_fault(tmp_path):
    f = sweep(tmp_path, "[[case]]\n" + GOOD.replace("units = 2", "units = 1") + 'error = "Gat.a"\n')
    faults = build.run(f, tmp_path, ("spice",))
    assert len(faults) == 1 and "expected a message" in faults[0]


def test_an_unexpected_refusal_is_a_fault(tmp_path):
    f = sweep(tmp_path, "[[case]]\n" + GOOD.replace("l = 0.5", "l = 0.1"))
    assert build.main([str(f), "--out", str(tmp_path), "--view", "spice"]) == 1


def test_unknown_cell_and_view_fail(tmp_path):
    f = sweep(tmp_path, "[[case]]\n" + GOOD.replace("mirror_simple", "nokit_mirror"))
    assert "unknown cell" in build.run(f, tmp_path, ("spice",))[0]
    with pytest.raises(SystemExit):
        build.main([str(f), "--view", "oasis"])
