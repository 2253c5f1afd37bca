"""Kit LVS check tests.

The verdict on the deck's log, and real runs of the kit's LVS deck.

The real runs need $PDK_ROOT with ihp-sg13g2; without it they fail, as a check that
can't run must. A bare ring is compared as the kit's tie device. The whole file took
26 s in its first green run with the ring test, 12.6 s of it in the ring's two deck runs.
"""

from pathlib import Path

import pytest

from henlay import build, sweep
from henlay.check import klvs

# Excerpts of the deck's printed log on mirror_simple_n_r2, from the first probe run
# (KLayout 0.30.8): once with the drawn CDL, once with MR's W=2u changed to W=2.5u.
PASS_LOG = """\
2026-12-24 20:21:59 +0000: Memory Usage (407444K) : INFO : Congratulations! Netlists match.
2026-12-24 20:21:59 +0000: Memory Usage (407444K) : LVS Total Run time 1.216146 seconds
24-Dec-2026 20:21:59 | INFO    | Important Summary
24-Dec-2026 20:21:59 | INFO    | +------------------+--------------------------------------------------------------+
24-Dec-2026 20:21:59 | INFO    | | Status           | PASS                                                         |
24-Dec-2026 20:21:59 | INFO    | | Mode             | COMPARE                                                      |
24-Dec-2026 20:21:59 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).                      |
24-Dec-2026 20:21:59 | INFO    | | Layout           | mirror_simple_n_r2.gds                                       |
24-Dec-2026 20:21:59 | INFO    | | Top Cell         | mirror_simple_n_r2                                           |
24-Dec-2026 20:21:59 | INFO    | | Errors           | 0                                                            |
24-Dec-2026 20:21:59 | INFO    | +------------------+--------------------------------------------------------------+
"""

FAIL_LOG = """\
2026-12-24 20:25:17 +0000: Memory Usage (407000K) : ERROR : Netlists don't match
24-Dec-2026 20:25:17 | INFO    | Important Summary
24-Dec-2026 20:25:17 | INFO    | +------------------+--------------------------------------------------------------+
24-Dec-2026 20:25:17 | INFO    | | Status           | FAIL                                                         |
24-Dec-2026 20:25:17 | INFO    | | Mode             | COMPARE                                                      |
24-Dec-2026 20:25:17 | INFO    | | Outcome          | Comparison mode: FAIL (netlists do not match).               |
24-Dec-2026 20:25:17 | INFO    | | Errors           | 1                                                            |
24-Dec-2026 20:25:17 | INFO    | +------------------+--------------------------------------------------------------+
"""

STATUS_PASS = "24-Dec-2026 20:21:59 | INFO    | | Status           | PASS    |"
OUTCOME_PASS = "24-Dec-2026 20:21:59 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).   |"

CASE = sweep.Case("klvs_n_r2", "mirror_simple",
                  {"type": "nmos", "w": 1.0, "l": 0.5, "units": 1, "ratio": 2},
                  source="tests/test_klvs.py")
RING = sweep.Case("klvs_ring", "ring_substrate",
                  {"inner_width": 5.0, "inner_height": 5.0, "ring_width": 0.5},
                  source="tests/test_klvs.py")


def test_pass_log_passes():
    assert klvs.verdict(PASS_LOG) == (True, "netlists match")


def test_fail_log_fails():
    ok, why = klvs.verdict(FAIL_LOG)
    assert not ok and "status FAIL" in why and "do not match" in why


@pytest.mark.parametrize("text", ["", "   \n", "Segmentation fault (core dumped)\n",
                                  "\x00\x17PASS|||Status", PASS_LOG[:200]])
def test_garbled_or_empty_fails(text):
    assert not klvs.verdict(text)[0]


def test_status_line_alone_fails():
    ok, why = klvs.verdict(STATUS_PASS + "\n")
    assert not ok and "Comparison mode" in why


def test_comparison_line_alone_fails():
    ok, why = klvs.verdict(OUTCOME_PASS + "\nComparison mode: PASS (netlists match).\n")
    assert not ok and "Status" in why


def test_pass_status_with_mismatch_fails():
    ok, why = klvs.verdict(STATUS_PASS + "\nComparison mode: FAIL (netlists do not match).\n")
    assert not ok and "do not match" in why


def test_pass_status_without_signature_fails():
    # run_lvs.py calls this outcome's status PASS, for the word in it.
    text = STATUS_PASS + ("\n| Outcome | Comparison mode: completed (no explicit PASS/FAIL "
                          "signature found). |\n")
    assert not klvs.verdict(text)[0]


def test_summary_pass_with_mismatch_in_log_fails():
    assert not klvs.verdict(FAIL_LOG.splitlines()[0] + "\n" + PASS_LOG)[0]


def test_status_rows_that_disagree_fail():
    ok, why = klvs.verdict(PASS_LOG + STATUS_PASS.replace("PASS", "FAIL") + "\n")
    assert not ok and "PASS / FAIL" in why


def test_no_deck_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no LVS deck"):
        klvs.deck()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        klvs.deck()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("klvs")
    build.build_case(CASE, out, ("gds", "cdl"))
    return out


def test_drawn_case_matches(drawn):
    ok, why = klvs.check_case(CASE.name, drawn)
    assert ok, why
    assert (drawn / "klvs" / CASE.name / "run.txt").is_file()


def test_wrong_width_fails(drawn, tmp_path):
    name = CASE.name
    good = (drawn / "cdl" / f"{name}.cdl").read_text()
    bad = good.replace("W=2u", "W=2.5u", 1)
    assert bad != good
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(bad)
    ok, why = klvs.run_deck(drawn / "gds" / f"{name}.gds", cdl, tmp_path / "run", name)
    assert not ok and "do not match" in why


def test_missing_cdl_fails(drawn, tmp_path):
    name = CASE.name
    # The deck itself, given a netlist that isn't there.
    ok, why = klvs.run_deck(drawn / "gds" / f"{name}.gds", tmp_path / "none.cdl",
                            tmp_path / "run", name)
    assert not ok and "exit code" in why
    # The case check, with no CDL in the build folder.
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{name}.gds").write_bytes((drawn / "gds" / f"{name}.gds").read_bytes())
    ok, why = klvs.check_case(name, tmp_path)
    assert not ok and "missing" in why


def test_time_out_fails(drawn, tmp_path):
    name = CASE.name
    ok, why = klvs.run_deck(drawn / "gds" / f"{name}.gds", drawn / "cdl" / f"{name}.cdl",
                            tmp_path / "run", name, timeout=0.5)
    assert not ok and "timed out" in why


def test_cli_needs_a_drawn_case(tmp_path, capsys):
    sweep = tmp_path / "refused.toml"
    sweep.write_text('[[case]]\nname = "x"\ncell = "mirror_simple"\n'
                     'params = { units = 3 }\nerror = "no mirror-symmetric row"\n')
    assert klvs.main([str(sweep), "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "1 refused cases have no layout" in out


def test_cli_fails_a_case_with_no_files(tmp_path, capsys):
    sweep = tmp_path / "one.toml"
    sweep.write_text('[[case]]\nname = "y"\ncell = "mirror_simple"\nparams = {}\n')
    assert klvs.main([str(sweep), "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL y: missing" in out and "klvs: 0 passed, 1 failed, 0 listed misses" in out


def test_cli_lists_a_listed_miss_and_passes(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("henlay:klvs:y   kept as a listed miss\n")
    sweep_path = tmp_path / "one.toml"
    sweep_path.write_text('[[case]]\nname = "y"\ncell = "mirror_simple"\nparams = {}\n'
                          'miss = "henlay:klvs:y"\n')
    assert klvs.main([str(sweep_path), "--build", str(tmp_path), "--pending", str(pending)]) == 0
    out = capsys.readouterr().out
    assert "MISS y: missing" in out and "klvs: 0 passed, 0 failed, 1 listed misses" in out


def test_a_ring_matches_as_its_tie_and_a_wrong_area_fails(tmp_path):
    name = RING.name
    build.build_case(RING, tmp_path, ("gds", "cdl"))
    good = (tmp_path / "cdl" / f"{name}.cdl").read_text()
    assert "RTIE VSS sub! ptap1 A=11p P=44u" in good
    ok, why = klvs.check_case(name, tmp_path)
    print("right area:", why)
    assert ok, why

    # Give the tie 1 % more area than the ring's Activ.
    cdl = tmp_path / "wrong" / f"{name}.cdl"
    cdl.parent.mkdir()
    cdl.write_text(good.replace("A=11p", "A=11.11p"))
    ok, why = klvs.run_deck(tmp_path / "gds" / f"{name}.gds", cdl, tmp_path / "run", name)
    print("wrong area:", why)
    assert not ok and "do not match" in why
