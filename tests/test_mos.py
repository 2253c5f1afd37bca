"""The drawer's parameter checks: a value just past each limit, on both sides."""

import pytest

from henlay.devices import mos


@pytest.mark.parametrize("w,l", [(0.3, 0.13), (10.0, 10.0), (1.0, 0.5), (0.305, 0.135)])
def test_accepts_limits_and_grid(w, l):
    mos.check_mos(w, l, "nmos")
    mos.check_mos(w, l, "pmos")


@pytest.mark.parametrize("w,l,words", [
    (1.0, 0.125, ["l = 0.125", "Gat.a"]),          # just under the min length
    (1.0, 10.005, ["l = 10.005", "max"]),         # just over the library's max length
    (0.295, 0.5, ["w = 0.295", "Cnt.a", "Cnt.c"]),  # just under one contact per finger
    (10.005, 0.5, ["w = 10.005", "max"]),         # just over the library's max width
    (1.002, 0.5, ["w = 1.002", "grid"]),          # off the 5 nm grid
    (1.0, 0.132, ["l = 0.132", "grid"]),
    ("1", 0.5, ["w = '1'", "number"]),
    (True, 0.5, ["w = True"]),
])
def test_refuses_past_limits(w, l, words):
    with pytest.raises(ValueError) as e:
        mos.check_mos(w, l, "nmos")
    for word in words:
        assert word in str(e.value)


def test_refuses_unknown_type():
    with pytest.raises(ValueError, match="type = 'nfet'"):
        mos.check_mos(1.0, 0.5, "nfet")


def _row(**kw):
    base = dict(kind="nmos", w=1.0, l=0.5, fingers=["A", "A"], regions=["S", "D", "S"],
                gates={"A": "G"}, devices={"A": ("D", "S")}, rail="S")
    base.update(kw)
    return mos.Row(**base)


def _draw(row):
    import klayout.db as kdb
    ly = kdb.Layout()
    return mos.draw_row(ly.create_cell("t"), row)


def test_row_draws_its_devices():
    d = _draw(_row())
    assert [(x.name, x.fingers, x.d, x.g, x.s) for x in d.devices] == [("A", 2, "D", "G", "S")]


@pytest.mark.parametrize("kw,word", [
    (dict(regions=["S", "D"]), "regions"),
    (dict(regions=["S", "X", "S"]), "drain D"),
    (dict(fingers=["A", "", "A"], regions=["S", "D", "S", "D"]), "not at a row end"),
    (dict(fingers=["", "A", "A"], regions=["D", "S", "D", "S"]), "outer diffusion"),
    (dict(gates={"A": "S"}), "gate on the rail"),
    (dict(fingers=["B", "B"]), "no terminals"),
    (dict(fingers=[], regions=["S"]), "at least one finger"),
    (dict(kind="pmos"), "substrate"),
])
def test_row_refuses_inconsistent_nets(kw, word):
    with pytest.raises(ValueError, match=word):
        _draw(_row(**kw))
