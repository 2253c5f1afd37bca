"""cap_cmim array drawing rules."""

import itertools

import klayout.db as kdb
import pytest

from henlay import cell as cells
from henlay import sweep
from henlay.check import placement
from henlay.devices import mim
from henlay.tech import LAYERS, RULES, rule

ARRAY = cells.get("cmim_array")


def drawn_cases():
    return [case for case in sweep.load_all(sweep.sweep_files())
            if case.drawn and case.cell == "cmim_array"]


def group_sets():
    """Every set of one to three groups of 1 to 6 units."""
    for size in (1, 2, 3):
        yield from itertools.product(range(1, 7), repeat=size)


@pytest.mark.parametrize("groups", list(group_sets()), ids=str)
def test_every_set_is_point_symmetric_or_refused_naming_groups(groups):
    odd = [count for count in groups if count % 2]
    if len(odd) > 1:
        with pytest.raises(ValueError, match=r"groups = \[.*odd unit counts"):
            mim.core(groups)
        return
    found = mim.core(groups)
    places = found.places
    assert found.rows * found.columns == len(places) == sum(groups)
    assert [found.count(group) for group in range(len(groups))] == list(groups)
    assert all(places[index] == places[-1 - index] for index in range(len(places)))


def test_equal_groups_alternate_like_a_chessboard():
    print(mim.core((4, 4)).text())
    assert mim.core((4, 4)).text() == "ABAB\nBABA"
    assert mim.core((2, 2)).text() == "BA\nAB"
    assert mim.core((8, 8)).text() == "BABA\nABAB\nBABA\nABAB"


def test_the_lone_odd_group_takes_the_centre():
    found = mim.core((1, 8))
    print(found.text())
    assert found.text() == "BBB\nBAB\nBBB"


def test_the_dummy_ring_surrounds_the_core():
    inner = mim.core((2, 6))
    outer = mim.pattern((2, 6), True)
    print(outer.text())
    assert (outer.rows, outer.columns) == (inner.rows + 2, inner.columns + 2)
    for row in range(outer.rows):
        for column in range(outer.columns):
            edge = row in (0, outer.rows - 1) or column in (0, outer.columns - 1)
            place = outer.at(row, column)
            assert (place == mim.DUMMY) if edge else place == inner.at(row - 1, column - 1)


@pytest.mark.parametrize("values, words", [
    (dict(w=3.0, l=3.0), None), (dict(w=2.995, l=3.0), "w = 2.995 um: a unit side is 3 to 75"),
    (dict(w=3.0, l=2.995), "l = 2.995 um: a unit side"),
    (dict(w=75.0, l=3.0), None), (dict(w=75.005, l=3.0), "w = 75.005 um: a unit side"),
    (dict(w=73.0, l=73.05), None), (dict(w=73.05, l=73.05), "above the kit's largest"),
    (dict(groups=[1, 1, 2, 2]), "C1, C2 have odd"), (dict(groups=[2, 2, 2, 2]), None),
    (dict(groups=[2, 2, 2, 2, 2]), "at most 4 groups"),
    (dict(groups=[32, 32]), None), (dict(groups=[33, 32]), "65 units, above the 64"),
    (dict(groups=[2, -1]), "each count must be an integer"),
    (dict(groups=[2, 2.0]), "each count must be an integer"),
    (dict(groups=[2, True]), "each count must be an integer"),
    (dict(groups="22"), "must be a list of unit counts"),
    (dict(ring="nwell"), "ring = 'nwell'"),
])
def test_sets_just_inside_pass_and_just_past_are_refused(values, words):
    if words is None:
        params = ARRAY.from_dict(values)
        assert ARRAY.schematic(params)
        return
    with pytest.raises(ValueError, match=words):
        ARRAY.from_dict(values)


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


@pytest.fixture(scope="module", params=drawn_cases(), ids=lambda case: case.name)
def drawn(request):
    case = request.param
    params = ARRAY.from_dict(dict(case.params))
    layout, _ = ARRAY.layout(params, case.name)
    return case, params, layout, layout.top_cell()


def test_mims_keep_their_space_and_their_bottom_plate_enclosure(drawn):
    case, _, layout, top = drawn
    mims, metal5 = region(layout, top, "MIM"), region(layout, top, "Metal5")
    print(case.name, mims.count(), "MIMs")
    assert mims.space_check(rule("MIM.b")).is_empty()
    assert mims.width_check(rule("MIM.a")).is_empty()
    assert (mims - metal5).is_empty() and mims.enclosed_check(metal5, rule("MIM.c")).is_empty()
    assert all(polygon.area() >= RULES["MIM.f"] * 1e6 for polygon in mims.each())


def test_top_metals_keep_their_width_and_space_and_clear_other_mims(drawn):
    case, _, layout, top = drawn
    mims = region(layout, top, "MIM")
    metal6, metal7 = region(layout, top, "TopMetal1"), region(layout, top, "TopMetal2")
    assert metal6.width_check(rule("TM1.a")).is_empty()
    assert metal6.space_check(rule("TM1.b")).is_empty()
    assert metal6.separation_check(mims, rule("MIM.e")).is_empty()
    assert metal7.width_check(rule("TM2.a")).is_empty()
    assert metal7.space_check(rule("TM2.b")).is_empty()
    print(case.name, metal6.count(), "TopMetal1 pieces", metal7.count(), "TopMetal2 tracks")


def test_vias_are_enclosed_by_the_metals_they_join(drawn):
    _, _, layout, top = drawn
    for via, below, above, low, high in (("TopVia1", "Metal5", "TopMetal1", "TV1.c", "TV1.d"),
                                         ("TopVia2", "TopMetal1", "TopMetal2", "TV2.c", "TV2.d")):
        cuts = region(layout, top, via)
        for metal, name in ((below, low), (above, high)):
            plate = region(layout, top, metal)
            assert (cuts - plate).is_empty() and cuts.enclosed_check(plate, rule(name)).is_empty()
        size = rule(f"TV{via[-1]}.a")
        assert all(polygon.bbox().width() == polygon.bbox().height() == size
                   for polygon in cuts.each())


def test_no_wire_crosses_another_groups_plate(drawn):
    # TopMetal2 stays off every MIM, and every TopMetal1 piece over a MIM covers its own
    # unit alone.
    _, _, layout, top = drawn
    mims = region(layout, top, "MIM")
    assert (region(layout, top, "TopMetal2") & mims).is_empty()
    for piece in region(layout, top, "TopMetal1").each():
        assert mims.interacting(kdb.Region(piece)).count() <= 1


def test_every_dummy_has_both_plates_on_b_and_every_unit_its_group(drawn, tmp_path):
    case, params, layout, top = drawn
    path = tmp_path / f"{case.name}.gds"
    layout.write(str(path))
    read, cell = placement.read(path)
    units = [finger for finger in placement.extract(read, cell) if finger.kind == "MIM"]
    dummies = [finger for finger in units if finger.shorted]
    live = {}
    for finger in units:
        if not finger.shorted:
            live[finger.gate] = live.get(finger.gate, 0) + 1
    print(case.name, live, len(dummies), "dummies")
    assert all(finger.gate == finger.drain == "B" for finger in dummies)
    assert live == {f"C{index + 1}": count for index, count in enumerate(params.groups)}
    layout_pattern = mim.pattern(params.groups, params.dummies)
    assert len(dummies) == layout_pattern.count(mim.DUMMY)
