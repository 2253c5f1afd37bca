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
    (dict(fingers=["A", "", "A"], regions=["S", "D", "S", "D"]), "nor alone on an island"),
    (dict(fingers=["", "A", "A"], regions=["D", "S", "D", "S"]), "both diffusions"),
    # A dummy sharing a drain with the row has that drain's voltage across it.
    (dict(fingers=["", "A", "A"], regions=["S", "D", "S", "D"], devices={"A": ("S", "D")}),
     "both diffusions"),
    (dict(fingers=["|", "A", "A"], regions=["S", "S", "D", "S"]), "break must stand"),
    (dict(fingers=["A", "|", "|", "A"], regions=["S", "D", "S", "D", "S", "D"]),
     "break must stand"),
    (dict(fingers=["A", "|", "A"], regions=["S", "D", "S"]), "2 islands"),
    (dict(gates={"A": "S"}), "gate on the rail"),
    (dict(fingers=["B", "B"]), "no terminals"),
    (dict(fingers=[], regions=["S"]), "at least one finger"),
    (dict(kind="pmos"), "substrate"),
])
def test_row_refuses_inconsistent_nets(kw, word):
    with pytest.raises(ValueError, match=word):
        _draw(_row(**kw))


def test_a_dummy_on_its_own_island_is_off():
    row = _row(fingers=["", "|", "A", "A", "|", ""],
               regions=["S", "S", "S", "D", "S", "S", "S"])
    drawn = _draw(row)
    names = {device.name: (device.d, device.g, device.s) for device in drawn.devices}
    print(names)
    assert names["DUML"] == names["DUMR"] == ("S", "S", "S")


def test_a_dummy_alone_on_a_middle_island_is_drawn():
    row = _row(fingers=["A", "|", "", "|", "A"], regions=["S", "D", "S", "S", "D", "S"],
               dummy_names=("DUMC",))
    names = {device.name: (device.d, device.g, device.s) for device in _draw(row).devices}
    print(names)
    assert names["DUMC"] == ("S", "S", "S") and names["A"] == ("D", "G", "S")


def test_a_wide_strip_widens_the_break():
    # A 0.625 um strip beside a break keeps M1.e (0.22 um) to its neighbour across it.
    assert mos.break_space(mos.STRIP_W) == 210
    assert mos.break_space(625) == 625 + 220 - 300
    # At 0.3 um a strip is not wide yet (M1.b); 5 nm more takes M1.e.
    assert mos.break_space(300) == 210 and mos.break_space(305) == 305 + 220 - 300


def test_a_break_leaves_an_activ_gap_of_act_b():
    import klayout.db as kdb
    from henlay.tech import LAYERS, rule
    ly = kdb.Layout()
    top = ly.create_cell("t")
    mos.draw_row(top, _row(fingers=["A", "|", "A"], regions=["S", "D", "D", "S"]))
    activ = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Activ"]))).merged()
    row = sorted((box.left, box.right) for box in (p.bbox() for p in activ.each())
                 if box.bottom == 0)
    print(row)
    assert len(row) == 2 and row[1][0] - row[0][1] == rule("Act.b")


def _rated(**kw):
    base = dict(fingers=["A", "A"], regions=["S", "D", "S"], currents={"D": 0.1, "S": 0.1},
                finger_ma=0.05)
    base.update(kw)
    return mos.rate(_row(**base))


def test_rating_against_a_closed_form_calculation():
    # 0.8 mA a column: 0.8 um Metal1 strip, two 0.4 mA cuts, 0.4 um Metal2 riser; a
    # 3.2 mA bus is 1.6 um of Metal2 and a 4 mA tie strip 4 um of Metal1.
    rating = _rated(finger_ma=0.4, currents={"D": 3.2, "S": 4.0}, l=1.0)
    assert (rating.strip, rating.cuts, rating.riser) == (800, 2, 400)
    assert rating.buses == {"D": 1600} and rating.tie == 4000
    # Small currents keep the least widths.
    rating = _rated()
    assert (rating.strip, rating.cuts, rating.riser, rating.buses["D"], rating.tie) == \
        (mos.STRIP_W, 2, mos.PAD, mos.BUS_W, mos.TIE_H)


@pytest.mark.parametrize("inside,past,word", [
    (dict(currents={"D": 10.0, "S": 0.1}), dict(currents={"D": 10.01, "S": 0.1}), "the D bus"),
    (dict(currents={"D": 0.1, "S": 5.0}), dict(currents={"D": 0.1, "S": 5.01}), "the S tie strip"),
    (dict(finger_ma=0.33), dict(finger_ma=0.3325), "only 0.66 um fits at l = 0.5"),
    (dict(finger_ma=0.15, w=0.3), dict(finger_ma=0.1525, w=0.3), "through 1 contacts"),
])
def test_rating_refuses_just_past_each_limit(inside, past, word):
    _rated(**inside)
    with pytest.raises(ValueError, match=word) as error:
        _rated(**past)
    assert str(error.value).startswith("current: ")


def test_cut_count_steps_past_two_cuts_of_current():
    assert _rated(finger_ma=0.4, l=1.0).cuts == 2
    assert _rated(finger_ma=0.4025, l=1.0).cuts == 3
