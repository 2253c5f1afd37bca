"""Simple mirror drawing rules.

The diode join at every reference drain, two or more cuts on every drain, equal
neighbours and equal drain wiring for reference and output units (review table, MR-1,
MR-4 and DR-16), all read back from the drawn shapes.
"""

import klayout.db as kdb
import pytest

from henlay import cell as cells
from henlay.tech import LAYERS

MIRROR = cells.get("mirror_simple")
SETS = [dict(type="nmos", w=10.0, l=0.5, units=2, ratio=1),
        dict(type="nmos", w=0.3, l=0.13, units=2, ratio=1),
        dict(type="pmos", w=2.0, l=0.5, units=2, ratio=4),
        dict(type="nmos", w=6.755, l=0.31, units=2, ratio=5),
        dict(type="nmos", w=1.0, l=0.5, units=1, ratio=4, dummies=False)]


def drawn(values):
    params = MIRROR.from_dict(values)
    layout, result = MIRROR.layout(params, "t")
    return params, layout, result


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def label_point(layout, name, net):
    for shape in layout.top_cell().shapes(layout.layer(*LAYERS[name + ".text"])).each():
        if shape.is_text() and shape.text.string == net:
            return shape.text.trans.disp
    raise AssertionError(f"no {net} label")


def fingers(layout):
    """Centre x of every gate finger that crosses the Activ, left to right."""
    gates = region(layout, "GatPoly") & region(layout, "Activ")
    return sorted(box.center().x for box in (polygon.bbox() for polygon in gates.merged().each()))


def drain_columns(layout):
    """Via1 cuts grouped by column x, with the merged Metal2 polygon each column sits in."""
    columns = {}
    for polygon in region(layout, "Via1").each():
        box = polygon.bbox()
        columns.setdefault(box.center().x, []).append(box)
    return columns


def metal2_net(layout, net):
    point = label_point(layout, "Metal2", net)
    for polygon in region(layout, "Metal2").merged().each():
        if polygon.inside(point):
            return polygon
    raise AssertionError(f"{net} label is on no Metal2")


def test_dummies_give_every_unit_a_gate_at_equal_pitch_on_both_sides():
    for values in SETS:
        params, layout, result = drawn(values)
        xs = fingers(layout)
        print(values, len(xs), "fingers")
        pitches = {b - a for a, b in zip(xs, xs[1:])}
        assert len(pitches) == 1
        live = sorted(x for device in result.devices if device.name in ("MR", "MO")
                      for x in device.xs)
        edge = [x for x in live if x in (xs[0], xs[-1])]
        # With dummies off, the end output units face the end of the Activ.
        assert edge == ([] if params.dummies else [xs[0], xs[-1]])


@pytest.mark.parametrize("values", SETS, ids=lambda values: str(values))
def test_every_reference_drain_joins_the_in_bus_and_has_two_cuts(values):
    params, layout, result = drawn(values)
    in_bus, out_bus = metal2_net(layout, "IN"), metal2_net(layout, "OUT")
    gate_cuts = {x for x, cuts in drain_columns(layout).items() if len(cuts) == 1}
    drains = {x: cuts for x, cuts in drain_columns(layout).items() if x not in gate_cuts}
    assert len(drains) == params.units + params.units * params.ratio
    joined = {"IN": 0, "OUT": 0}
    for x, cuts in drains.items():
        assert len(cuts) >= 2, x
        centre = cuts[0].center()
        if in_bus.inside(centre):
            joined["IN"] += 1
        elif out_bus.inside(centre):
            joined["OUT"] += 1
    assert joined == {"IN": params.units, "OUT": params.units * params.ratio}
    # IN's label and every reference gate stub sit on the same Metal2.
    assert all(in_bus.inside(kdb.Point(x, cuts[0].center().y))
               for x, cuts in drain_columns(layout).items() if x in gate_cuts)


@pytest.mark.parametrize("values", SETS, ids=lambda values: str(values))
def test_reference_and_output_drains_have_equal_wiring_to_their_buses(values):
    params, layout, result = drawn(values)
    nets = {net: metal2_net(layout, net) for net in ("IN", "OUT")}
    buses = {net: result.buses[net][1] for net in ("IN", "OUT")}
    lengths = {"IN": set(), "OUT": set()}
    for x, cuts in drain_columns(layout).items():
        if len(cuts) < 2:
            continue
        centre = sum(cut.center().y for cut in cuts) / len(cuts)
        if nets["IN"].inside(cuts[0].center()):
            lengths["IN"].add(buses["IN"].bottom - centre)
        else:
            assert nets["OUT"].inside(cuts[0].center())
            lengths["OUT"].add(centre - buses["OUT"].top)
    print(values, lengths)
    assert len(lengths["IN"]) == 1 and lengths["IN"] == lengths["OUT"]
