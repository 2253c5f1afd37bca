"""Sweep files, listed misses and the pending list."""

import re

import pytest

from henlay import build, sweep

GOOD = ('name = "m"\ncell = "mirror_simple"\n'
        'params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1 }\n')
BAD = GOOD.replace("l = 0.5", "l = 0.1")          # refused by Gat.a: fails the build


def sweep_file(tmp_path, text):
    path = tmp_path / "s.toml"
    path.write_text(text)
    return path


def run(tmp_path, text):
    print("building", text.splitlines()[0])
    return build.run(sweep.load(sweep_file(tmp_path, text)), tmp_path, ("spice",))


def test_a_listed_case_that_fails_is_a_miss_and_not_a_fault(tmp_path):
    tally = run(tmp_path, "[[case]]\n" + BAD + 'miss = "henlay:build:m"\n')
    assert tally.faults == [] and tally.missed == 1
    assert tally.lines[0].startswith("MISS m:") and "henlay:build:m" in tally.lines[0]


def test_a_listed_case_that_passes_is_a_fault(tmp_path):
    tally = run(tmp_path, "[[case]]\n" + GOOD + 'miss = "henlay:build:m"\n')
    assert len(tally.faults) == 1 and "remove the row" in tally.faults[0]


def test_an_unlisted_case_that_fails_is_a_fault(tmp_path):
    tally = run(tmp_path, "[[case]]\n" + BAD)
    assert len(tally.faults) == 1 and tally.missed == 0


def test_a_miss_of_another_check_does_not_excuse_this_one(tmp_path):
    tally = run(tmp_path, "[[case]]\n" + BAD + 'miss = "henlay:klvs:m"\n')
    assert len(tally.faults) == 1 and tally.missed == 0


def test_the_summary_counts_each_verdict(tmp_path):
    text = ("[[case]]\n" + GOOD + "[[case]]\n" + BAD.replace('"m"', '"n"')
            + 'miss = ["henlay:build:n"]\n')
    assert run(tmp_path, text).summary() == "build: 1 passed, 0 failed, 1 listed misses"


@pytest.mark.parametrize("text,word", [
    ("[[case]\nname=", "cannot read"),
    ("x = 1\n", "no [[case]]"),
    ('[[case]]\nname = "m"\ncell = "mirror_simple"\n', "keys"),
    ("[[case]]\n" + GOOD + "colour = 1\n", "keys"),
    ("[[case]]\n" + GOOD + "[[case]]\n" + GOOD, "repeated"),
    ("[[case]]\n" + GOOD + 'miss = "not a key"\n', "miss must be"),
    ("[[case]]\n" + GOOD + "miss = 3\n", "miss must be"),
    ("[[case]]\n" + GOOD.replace("params = {", "params = 1 #"), "params must be"),
])
def test_garbled_sweeps_fail(tmp_path, text, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        sweep.load(sweep_file(tmp_path, text))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        sweep.load(tmp_path / "none.toml")


def test_a_name_in_two_sweeps_fails(tmp_path):
    one, two = tmp_path / "a.toml", tmp_path / "b.toml"
    one.write_text("[[case]]\n" + GOOD)
    two.write_text("[[case]]\n" + GOOD)
    with pytest.raises(ValueError, match="also in"):
        sweep.load_all([one, two])


def test_pending_keys_are_read_and_a_row_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\nhenlay:cell:x   not drawn\nrr:spec:y  open\n"
                       "rr:spec:y/schematic  open on the schematic\n")
    assert sweep.pending_keys(pending) == {"henlay:cell:x", "rr:spec:y", "rr:spec:y/schematic"}
    pending.write_text("henlay:cell:x\n")
    with pytest.raises(ValueError, match="key and its reason"):
        sweep.pending_keys(pending)
    with pytest.raises(ValueError, match="cannot read"):
        sweep.pending_keys(tmp_path / "none")


def test_unlisted_miss_keys_are_named():
    case = sweep.Case("m", "mirror_simple", {}, miss=("henlay:build:m", "henlay:klvs:m"))
    assert sweep.unlisted_misses([case], {"henlay:build:m"}) == [
        "m: miss henlay:klvs:m is not a row of signoff/pending"]


def test_load_checked_names_unlisted_misses_and_fails_without_sweeps(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("henlay:build:m   kept as a miss\n")
    path = sweep_file(tmp_path, "[[case]]\n" + GOOD + 'miss = ["henlay:build:m", "henlay:klvs:m"]\n')
    paths, cases, faults = sweep.load_checked([path], pending)
    assert paths == [path] and [case.name for case in cases] == ["m"]
    assert faults == ["m: miss henlay:klvs:m is not a row of signoff/pending"]
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="no sweep file"):
        sweep.load_checked([], pending)
