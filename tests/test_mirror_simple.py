"""Simple mirror tests.

The palindrome rule (review table, DR-3), parameter limits, and the drawing against the
schematic that is written apart from it.
"""

import itertools

import pytest

from henlay import cell as cells
from henlay.cells import mirror_simple as ms
from henlay.devices import mirror
from henlay.tech import LAYERS

MIRROR = cells.get("mirror_simple")


def P(**values):
    return ms.Params(**values)


@pytest.mark.parametrize("units,ratio", list(itertools.product(range(1, 7), range(1, 9))))
def test_arrangement_is_a_palindrome_with_the_right_counts(units, ratio):
    params = P(units=units, ratio=ratio)
    total = units * (1 + ratio)
    drawable = not (total % 2 == 0 and units % 2)
    if not drawable:
        with pytest.raises(ValueError, match="no mirror-symmetric row"):
            mirror.arrangement(params)
        return
    units_row = mirror.arrangement(params)
    assert units_row == units_row[::-1]
    assert units_row.count("R") == units and units_row.count("O") == units * ratio


@pytest.mark.parametrize("units,ratio", [(1, 1), (1, 3), (3, 1), (1, 5), (3, 3)])
def test_dr3_sets_are_refused_naming_units_and_ratio(units, ratio):
    with pytest.raises(ValueError) as error:
        MIRROR.check(P(units=units, ratio=ratio))
    assert f"units = {units}" in str(error.value) and f"ratio = {ratio}" in str(error.value)


def test_three_times_mirror_is_drawn_2_to_6():
    units_row = mirror.arrangement(P(units=2, ratio=3))
    assert units_row == units_row[::-1] and units_row.count("R") == 2


def test_reference_units_are_spread():
    # 2:2 is ABBA-like: the reference is not bunched in the middle.
    assert mirror.arrangement(P(units=2, ratio=1)) == ["R", "O", "O", "R"]


@pytest.mark.parametrize("name,bad", [
    ("units", 0), ("units", 17), ("ratio", 0), ("ratio", 17), ("units", 2.0), ("ratio", True)])
def test_counts_past_their_limits_are_refused(name, bad):
    with pytest.raises(ValueError, match=f"{name} = "):
        MIRROR.check(P(**{name: bad}))


def test_counts_at_their_limits_are_drawn():
    MIRROR.check(P(units=16, ratio=1))
    MIRROR.check(P(units=2, ratio=16))


def test_dummies_must_be_a_bool():
    with pytest.raises(ValueError, match="dummies"):
        MIRROR.check(P(dummies="yes"))


CASES = [P(type="nmos", units=2, ratio=1), P(type="pmos", units=1, ratio=2),
         P(type="nmos", units=1, ratio=8, dummies=False), P(type="pmos", w=0.3, l=0.13, units=2, ratio=3)]


@pytest.mark.parametrize("params", CASES)
def test_dummies_have_one_name_in_schematic_and_drawing(params):
    _, drawn = MIRROR.layout(params, "t")
    schematic = {device.name for device in MIRROR.schematic(params)}
    drawing = {device.name for device in drawn.devices}
    dummies = set(ms.mos.DUMMIES) if params.dummies else set()
    assert schematic == drawing == {"MR", "MO"} | dummies


@pytest.mark.parametrize("params", CASES)
def test_reference_and_output_share_one_centroid(params):
    _, drawn = MIRROR.layout(params, "t")
    centre = {device.name: sum(device.xs) / len(device.xs) for device in drawn.devices
              if device.name in ("MR", "MO")}
    assert abs(centre["MR"] - centre["MO"]) < 1e-6


def test_drawing_is_on_the_grid():
    layout, _ = MIRROR.layout(P(w=0.305, l=0.135, units=2, ratio=1), "t")
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top)), (index, box)


def test_ports_follow_the_type():
    names = lambda params: [port.name for port in MIRROR.ports(params)]
    assert names(P(type="nmos")) == ["IN", "OUT", "VSS"]
    assert names(P(type="pmos")) == ["IN", "OUT", "VDD", "VSS"]
    assert LAYERS["Metal2.text"]
