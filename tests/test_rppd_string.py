"""rppd string drawing and placement tests."""

from fractions import Fraction

import klayout.db as kdb
import pytest

from henlay import cell as cells
from henlay.cells import rppd_string
from henlay.check import placement
from henlay.devices import rppd
from henlay.tech import LAYERS

KIND = cells.get("rppd_string")


@pytest.mark.parametrize("counts", [[1, 2], [2, 1], [2, 6], [2, 4, 2], [3, 4], [4, 4]])
def test_every_section_takes_the_middle_as_its_centroid(counts):
    slots = rppd.arrangement(counts)
    print(counts, slots)
    assert slots == slots[::-1]
    assert [slots.count(section) for section in range(len(counts))] == counts
    middle = Fraction(len(slots) - 1, 2)
    for section in range(len(counts)):
        places = [index for index, owner in enumerate(slots) if owner == section]
        assert Fraction(sum(places), len(places)) == middle


def test_two_odd_sections_are_refused():
    with pytest.raises(ValueError, match="sections 1, 3 have odd counts"):
        rppd.arrangement([1, 2, 3])


def test_a_tapped_string_runs_section_by_section():
    params = KIND.from_dict(dict(w=1.0, l=10.0, taps=[1, 2]))
    string = KIND.string(params)
    # Slots: dummy, S2, S1, S2, dummy; S1 (A to T1) first, then S2 left to right.
    assert string.slots == [None, 1, 0, 1, None]
    assert [(s.slot, s.entry, s.exit, s.side) for s in string.segments] == [
        (2, "A", "T1", "bottom"), (1, "T1", "N2", "top"), (3, "N2", "B", "bottom")]
    assert KIND.sections(params) == {"S1": ["R1"], "S2": ["R2", "R3"]}
    assert [port.name for port in KIND.ports(params)] == ["A", "B", "T1", "VSS"]


def test_the_current_just_past_the_contact_bar_is_refused():
    # w = 0.5 um: a 0.36 um bar holds one contact of 0.3 mA.
    KIND.from_dict(dict(w=0.5, l=0.5, n=2, current=300.0))
    with pytest.raises(ValueError, match="contact bar"):
        KIND.from_dict(dict(w=0.5, l=0.5, n=2, current=301.0))


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_limit_is_named_in_either_order(monkeypatch, order):
    found = [("the body", 2.0), ("the head", 1.0)]
    monkeypatch.setattr(rppd, "limits", lambda w: dict(found[::-1] if order else found))
    rppd.check_current(1.0, 0.99)
    with pytest.raises(ValueError, match="1 mA of the head"):
        rppd.check_current(1.0, 1.01)


def test_a_drop_just_past_the_supply_is_refused():
    values = dict(w=1.0, l=10.0, n=40)
    most = 1e6 * rppd_string.SUPPLY_HIGH_V / (40 * rppd_string.segment_ohm(1.0, 10.0))
    KIND.from_dict(dict(values, current=round(most * 0.999, 4)))
    with pytest.raises(ValueError, match="above the 1.26 V supply"):
        KIND.from_dict(dict(values, current=round(most * 1.001, 4)))


@pytest.mark.parametrize("taps, words", [([1, "two"], "taps = "), ([0, 2], "taps = "),
                                         ([True, 2], "taps = "), ("12", "taps = ")])
def test_garbled_taps_are_refused(taps, words):
    with pytest.raises(ValueError, match=words):
        KIND.from_dict(dict(taps=taps))


# Placement: the string rule and the sections' centroids.

def judged(tmp_path, kind, values, edit=None, name="t_rppd"):
    params = kind.from_dict(values)
    layout, _ = kind.layout(params, name)
    top = layout.top_cell()
    top.flatten(True)
    if edit:
        edit(top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    report = placement.judge(name, path, kind, params)
    print(name, report.faults, report.centroids, report.notes)
    return report


def test_a_real_tapped_string_passes_with_a_hand_centroid(tmp_path):
    # w = 1 um at a 1.3 um pitch: S1 in slot 2, its body centred at 2 x 1.3 + 0.5 um,
    # half of l = 10 um up.
    report = judged(tmp_path, KIND, dict(w=1.0, l=10.0, taps=[1, 2]))
    assert report.ok
    assert report.centroids["sections"]["S1"] == pytest.approx((3100, 5000), abs=0.5)
    assert report.centroids["sections"]["S2"] == pytest.approx((3100, 5000), abs=0.5)


class Rearranged(KIND.__class__):
    """A string drawn with its slots or dummies as given, not as the cell plans them."""

    def __init__(self, slots=None, drop=None):
        self.slots, self.drop = slots, drop

    def string(self, params):
        found = super().string(params)
        if self.slots:
            order = iter(slot for section in range(3)
                         for slot, owner in enumerate(self.slots) if owner == section)
            found.segments = [rppd.Segment(s.name, next(order), s.entry, s.exit, s.side)
                              for s in found.segments]
            found.slots = self.slots
        if self.drop is not None:
            found.slots = found.slots[:self.drop] + found.slots[self.drop + 1:]
            found.segments = [rppd.Segment(s.name, s.slot - (s.slot > self.drop), s.entry,
                                           s.exit, s.side) for s in found.segments]
        return found


@pytest.mark.parametrize("slots, words", [([None, 0, 1, 1, None], "right of S1's"),
                                          ([None, 1, 1, 0, None], "left of S1's")])
def test_unequal_section_centroids_in_both_orders_fail(tmp_path, slots, words):
    report = judged(tmp_path, Rearranged(slots), dict(w=1.0, l=10.0, taps=[1, 2]))
    assert not report.ok
    assert any("centroid of S2 is" in fault and words in fault for fault in report.faults)


def test_a_missing_dummy_fails(tmp_path):
    report = judged(tmp_path, Rearranged(drop=0), dict(w=1.0, l=10.0, n=3))
    assert not report.ok and any("no dummy at the left end" in f for f in report.faults)


def longer(top):
    """Stretch the body of the segment in slot 2 by 0.2 um into its top head."""
    layout = top.layout()
    x0, x1 = 2 * 1300, 2 * 1300 + 1000
    for name in ("PolyRes", "SalBlock"):
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(x0, 10000, x1, 10200))


def test_a_string_with_one_segment_longer_fails(tmp_path):
    report = judged(tmp_path, KIND, dict(w=1.0, l=10.0, n=3), edit=longer)
    assert not report.ok
    assert any("segment 3 from the left: its body is 1 x 10.2 um" in f for f in report.faults)


def moved(top):
    """Move the poly and body of the segment in slot 1 right by 100 nm."""
    layout = top.layout()
    window = kdb.Box(1300 - 100, -430, 1300 + 1100, 10430)
    for name in ("PolyRes", "GatPoly"):
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        for shape in list(shapes.each_overlapping(window)):
            if shape.bbox().inside(window):
                shape.transform(kdb.Trans(100, 0))


def test_a_string_off_its_pitch_fails(tmp_path):
    report = judged(tmp_path, KIND, dict(w=1.0, l=10.0, n=3), edit=moved)
    assert not report.ok and any("pitch" in fault for fault in report.faults)


def segment(x, drain, source, w=1000, l=10000):
    """A synthetic segment Finger with its body at x."""
    body = kdb.Region(kdb.Box(x, 0, x + w, l))
    area2, mx, my = placement.moments(next(body.each()))
    return placement.Finger("RPPD", placement.BODY, drain, source, area2, mx, my, body)


def test_a_dummy_inside_the_string_fails():
    fingers = [segment(0, "VSS", "VSS"), segment(1300, "A", "$1"), segment(2600, "VSS", "VSS"),
               segment(3900, "$1", "B"), segment(5200, "VSS", "VSS")]
    report = placement.Report("t_inner")
    placement.string_rule(report, fingers, KIND, KIND.from_dict(dict(w=1.0, l=10.0, n=2)))
    print(report.faults)
    assert report.faults == ["t_inner: segment 3 from the left is shorted inside the string"]


@pytest.mark.parametrize("dummies", [True, False])
def test_a_string_without_dummies_must_have_no_shorted_end(dummies):
    fingers = [segment(0, "VSS", "VSS"), segment(1300, "A", "T1"), segment(2600, "T1", "B")]
    report = placement.Report("t_ends")
    params = KIND.from_dict(dict(w=1.0, l=10.0, taps=[1, 1 + 1], dummies=dummies))
    placement.string_rule(report, fingers, KIND, params)
    print(report.faults)
    if dummies:
        assert report.faults == ["t_ends: no dummy at the right end: segment 3 carries T1 to B"]
    else:
        assert report.faults == ["t_ends: segment 1 from the left is shorted in a string drawn "
                                 "without dummies"]
