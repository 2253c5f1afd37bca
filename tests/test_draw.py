"""One-cell draw command tests.

The good draw runs the kit's KLayout LVS deck, so it needs $PDK_ROOT with ihp-sg13g2.
"""

import pytest

from henlay import draw

GOOD = ["draw", "pair_centroid", "type=nmos", "w=2", "l=0.5", "units=2"]
NAME = "pair_centroid_nmos_w2_l0p5_units2"


def run(capsys, argv):
    print("draw:", " ".join(argv))
    code = draw.main(argv)
    return code, capsys.readouterr()


def test_a_good_pair_is_drawn_and_passes(tmp_path, capsys):
    code, seen = run(capsys, GOOD + ["--out", str(tmp_path)])
    assert code == 0, seen.out + seen.err
    for path in (f"gds/{NAME}.gds", f"views/spice/{NAME}.spice", f"cdl/{NAME}.cdl",
                 f"views/xschem/{NAME}.sym", f"klvs/{NAME}/run.txt"):
        assert (tmp_path / path).stat().st_size > 0, path
        assert str(tmp_path / path) in seen.out
    assert "klvs      PASS netlists match" in seen.out
    assert "placement PASS" in seen.out
    assert seen.out.splitlines()[-1] == f"draw {NAME}: PASS"


def test_a_named_draw_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, seen = run(capsys, GOOD + ["--out", str(tmp_path), "--name", "mine"])
    assert code == 1
    assert (tmp_path / "gds" / "mine.gds").is_file()
    assert "klvs      FAIL no LVS deck" in seen.out
    assert seen.out.splitlines()[-1] == "draw mine: FAIL (klvs)"


@pytest.mark.parametrize("params, message", [
    (["w=0.29"], "w = 0.29 um is below 0.3 um"),
    (["width=2"], "unknown parameter(s) ['width']"),
    (["units=two"], "units = 'two': must be an integer"),
    (["w=1", "w=2"], "w is given twice"),
    (["w=[1,2"], "w=[1,2: not a TOML value or a bare word"),
    (['type="nmos'], 'type="nmos: not a TOML value or a bare word'),
    (["w=1\nl=2"], "holds more than one value"),
    (["w="], "a parameter is KEY=VALUE"),
    (["w"], "a parameter is KEY=VALUE"),
])
def test_a_bad_parameter_is_refused_and_nothing_written(tmp_path, capsys, params, message):
    out = tmp_path / "out"
    code, seen = run(capsys, ["draw", "pair_centroid", *params, "--out", str(out)])
    assert code == 2
    assert message in seen.err
    assert not out.exists()


def test_an_unknown_cell_names_the_known_ones(tmp_path, capsys):
    code, seen = run(capsys, ["draw", "nokit_mirror", "--out", str(tmp_path / "out")])
    assert code == 2
    assert "unknown cell 'nokit_mirror'" in seen.err and "'pair_centroid'" in seen.err


def test_a_bad_name_is_refused(tmp_path, capsys):
    code, seen = run(capsys, GOOD + ["--name", "2pair", "--out", str(tmp_path / "out")])
    assert code == 2 and "--name '2pair'" in seen.err


@pytest.mark.parametrize("text, value", [
    ("2", 2), ("0.5", 0.5), ("-1e3", -1000.0), ("true", True), ("false", False),
    ("[1,2]", [1, 2]), ('"a b"', "a b"), ("'nmos'", "nmos"), ("nmos", "nmos"),
    ("inf", float("inf")), ("1.0.0", "1.0.0"),
])
def test_values_are_toml_or_bare_words(text, value):
    parsed = draw.value_of("key", text)
    assert parsed == value and type(parsed) is type(value)


def test_the_default_name_is_readable():
    values = {"type": "pmos", "w": 2, "l": 0.5, "dummies": False, "ring": "nwell"}
    assert draw.default_name("pair_centroid", values) == \
        "pair_centroid_pmos_w2_l0p5_nodummies_nwell"
    assert draw.default_name("ring_substrate", {}) == "ring_substrate"


def test_usage_lists_commands_and_cells(capsys):
    code, seen = run(capsys, ["--help"])
    assert code == 0
    assert "draw" in seen.out and "pair_centroid" in seen.out and "ring_nwell" in seen.out
    code, seen = run(capsys, [])
    assert code == 2 and "pair_centroid" in seen.err
    code, seen = run(capsys, ["nokit"])
    assert code == 2 and "unknown command 'nokit'" in seen.err
