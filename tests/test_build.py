"""Sweep builder tests."""

from pathlib import Path

import pytest

from henlay import build, sweep

ROOT = Path(__file__).resolve().parents[1]
GOOD = ('name = "m"\ncell = "mirror_simple"\n'
        'params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1 }\n')


def sweep_file(tmp_path, text):
    path = tmp_path / "s.toml"
    path.write_text(text)
    return path


def test_the_sweeps_build_every_view(tmp_path):
    cases = sweep.load_all(sweep.sweep_files(ROOT))
    tally = build.run(cases, tmp_path, build.VIEWS)
    assert tally.faults == []
    drawn = [case.name for case in cases if case.drawn]
    assert len(drawn) >= 10
    for name in drawn:
        for view in (f"gds/{name}.gds", f"views/spice/{name}.spice", f"cdl/{name}.cdl",
                     f"views/xschem/{name}.sym"):
            assert (tmp_path / view).stat().st_size > 0, view


def test_cdl_leaves_out_shorted_dummies_and_spice_keeps_them(tmp_path):
    cases = sweep.load(sweep_file(tmp_path, "[[case]]\n" + GOOD))
    assert build.run(cases, tmp_path, build.VIEWS).faults == []
    assert "XDUML" in (tmp_path / "views/spice/m.spice").read_text()
    assert "DUM" not in (tmp_path / "cdl/m.cdl").read_text()


def test_missing_sweep_fails(tmp_path, capsys):
    assert build.main([str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_drawable_case_marked_refused_is_a_fault(tmp_path):
    cases = sweep.load(sweep_file(tmp_path, "[[case]]\n" + GOOD +
                                  'error = "no mirror-symmetric row"\n'))
    tally = build.run(cases, tmp_path, ("spice",))
    assert len(tally.faults) == 1 and "should be refused" in tally.faults[0]


def test_a_refusal_with_another_message_is_a_fault(tmp_path):
    cases = sweep.load(sweep_file(tmp_path, "[[case]]\n" + GOOD.replace("units = 2", "units = 1")
                                  + 'error = "Gat.a"\n'))
    tally = build.run(cases, tmp_path, ("spice",))
    assert len(tally.faults) == 1 and "expected a message" in tally.faults[0]


def test_an_unexpected_refusal_is_a_fault(tmp_path):
    path = sweep_file(tmp_path, "[[case]]\n" + GOOD.replace("l = 0.5", "l = 0.1"))
    assert build.main([str(path), "--out", str(tmp_path), "--view", "spice"]) == 1


def test_unknown_cell_and_view_fail(tmp_path):
    cases = sweep.load(sweep_file(tmp_path, "[[case]]\n" + GOOD.replace("mirror_simple", "nokit_mirror")))
    assert "unknown cell" in build.run(cases, tmp_path, ("spice",)).faults[0]
    with pytest.raises(SystemExit):
        build.main([str(cases[0].source), "--view", "oasis"])


def test_a_miss_key_not_on_the_pending_list_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("henlay:other:row   some reason\n")
    path = sweep_file(tmp_path, "[[case]]\n" + GOOD + 'miss = "henlay:build:m"\n')
    assert build.main([str(path), "--out", str(tmp_path), "--view", "spice",
                       "--pending", str(pending)]) == 1
    assert "is not a row of" in capsys.readouterr().out
