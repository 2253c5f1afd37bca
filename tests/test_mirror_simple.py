"""mirror_simple: the palindrome rule (design review DR-3), parameter limits, and the
drawing against the schematic that is written apart from it."""

import itertools

import klayout.db as kdb
import pytest

from henlay.cells import mirror_simple as ms
from henlay.tech import LAYERS


def P(**kw):
    return ms.Params(**kw)


@pytest.mark.parametrize("units,ratio", [(u, r) for u, r in itertools.product(range(1, 7), range(1, 9))])
def test_arrangement_is_a_palindrome_with_the_right_counts(units, ratio):
    p = P(units=units, ratio=ratio)
    total = units * (1 + ratio)
    drawable = not (total % 2 == 0 and units % 2)
    if not drawable:
        with pytest.raises(ValueError, match="no mirror-symmetric row"):
            ms.arrangement(p)
        return
    a = ms.arrangement(p)
    assert a == a[::-1]
    assert a.count("R") == units and a.count("O") == units * ratio


@pytest.mark.parametrize("units,ratio", [(1, 1), (1, 3), (3, 1), (1, 5), (3, 3)])
def test_dr3_sets_are_refused_naming_units_and_ratio(units, ratio):
    with pytest.raises(ValueError) as e:
        ms.check(P(units=units, ratio=ratio))
    assert f"units = {units}" in str(e.value) and f"ratio = {ratio}" in str(e.value)


def test_three_times_mirror_is_drawn_2_to_6():
    a = ms.arrangement(P(units=2, ratio=3))
    assert a == a[::-1] and a.count("R") == 2


def test_reference_units_are_spread():
    # 2:2 is ABBA-like: the reference is not bunched in the middle.
    assert ms.arrangement(P(units=2, ratio=1)) == ["R", "O", "O", "R"]


@pytest.mark.parametrize("name,bad", [
    ("units", 0), ("units", 17), ("ratio", 0), ("ratio", 17), ("units", 2.0), ("ratio", True)])
def test_counts_past_their_limits_are_refused(name, bad):
    with pytest.raises(ValueError, match=f"{name} = "):
        ms.check(P(**{name: bad}))


def test_counts_at_their_limits_are_drawn():
    ms.check(P(units=16, ratio=1))
    ms.check(P(units=2, ratio=16))


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unknown parameter"):
        ms.from_dict({"type": "nmos", "fingers": 4})


def test_dummies_must_be_a_bool():
    with pytest.raises(ValueError, match="dummies"):
        ms.check(P(dummies="yes"))


CASES = [P(type="nmos", units=2, ratio=1), P(type="pmos", units=1, ratio=2),
         P(type="nmos", units=1, ratio=8, dummies=False), P(type="pmos", w=0.3, l=0.13, units=2, ratio=3)]


@pytest.mark.parametrize("p", CASES)
def test_drawn_devices_equal_the_schematic(p):
    _, drawn = ms.draw(p, "t")
    got = {d.name: (d.fingers, d.d, d.g, d.s) for d in drawn.devices}
    want = {}
    for x in ms.schematic(p):
        key = x["name"][1:] if x["name"].startswith("MDUM") else x["name"]
        want[key] = (x["ng"], x["d"], x["g"], x["s"])
    assert got == want


@pytest.mark.parametrize("p", CASES)
def test_reference_and_output_share_one_centroid(p):
    _, drawn = ms.draw(p, "t")
    c = {d.name: sum(d.xs) / len(d.xs) for d in drawn.devices if d.name in ("MR", "MO")}
    assert abs(c["MR"] - c["MO"]) < 1e-6


@pytest.mark.parametrize("p", CASES)
def test_every_port_is_labelled_once_on_metal(p):
    ly, _ = ms.draw(p, "t")
    top = ly.top_cell()
    labels = []
    for metal in ("Metal1", "Metal2"):
        li = ly.layer(*LAYERS[metal + ".text"])
        labels += [s.text.string for s in top.shapes(li).each() if s.is_text()]
    assert sorted(labels) == sorted(ms.ports(p))


def test_drawing_is_on_the_grid():
    ly, _ = ms.draw(P(w=0.305, l=0.135, units=2, ratio=1), "t")
    for li in ly.layer_indexes():
        for s in ly.top_cell().shapes(li).each():
            if s.is_box():
                b = s.box
                assert all(v % 5 == 0 for v in (b.left, b.bottom, b.right, b.top)), (li, b)
