"""Guard ring tie tests.

A bare ring carries the kit's tie markers and a tie record whose area and perimeter are
those of its drawn Activ; a ring inside a MOS cell carries no marker.
"""

from pathlib import Path

import klayout.db as kdb
import pytest

from henlay import cell as cells
from henlay import sweep
from henlay.devices import ring_cell
from henlay.devices.netlist import Tie
from henlay.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = [case for case in sweep.load_all(sweep.sweep_files(ROOT)) if case.drawn]
RINGS = [case for case in CASES if getattr(cells.get(case.cell), "ring", False)]
ENCLOSED = [case for case in CASES if not getattr(cells.get(case.cell), "ring", False)
            and case.params.get("ring", "none") != "none"]


def case_id(case):
    return case.name


def shapes(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def texts(layout, top):
    index = layout.layer(*LAYERS["TEXT"])
    return [(shape.text.string, shape.text.trans.disp) for shape in top.shapes(index).each()
            if shape.is_text()]


def test_the_sweeps_hold_rings_of_both_kinds():
    assert {case.cell for case in RINGS} == {"ring_substrate", "ring_nwell"}
    assert len(ENCLOSED) >= 6


@pytest.mark.parametrize("case", RINGS, ids=case_id)
def test_the_tie_is_the_drawn_activ(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    layout, _ = kind.layout(params, case.name)
    top = layout.top_cell()
    activ = shapes(layout, top, "Activ").merged()
    [tie] = kind.schematic(params)
    assert isinstance(tie, Tie)
    model, label = ring_cell.TIES[kind.KIND]
    print(case.name, tie.line("cdl"))
    assert (tie.model, tie.well) == (model, label)
    assert tie.a == pytest.approx(activ.area() / 1e6, rel=1e-12)
    assert tie.p == pytest.approx(activ.perimeter() / 1e3, rel=1e-12)

    # Check the markers the kit's deck reads.
    [(text, point)] = texts(layout, top)
    spot = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
    assert text == label and (spot - activ).is_empty()
    substrate = shapes(layout, top, "Substrate").merged()
    if kind.KIND == "substrate":
        assert (substrate ^ activ).is_empty()
    else:
        assert substrate.is_empty()


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_a_wider_ring_has_a_larger_tie(kind):
    narrow = ring_cell.tie(ring_cell.Params(5.0, 5.0, 0.5), kind)
    wide = ring_cell.tie(ring_cell.Params(5.0, 5.0, 0.505), kind)
    assert (narrow.a, narrow.p) == (11.0, 44.0)
    assert wide.a > narrow.a and wide.p > narrow.p


@pytest.mark.parametrize("case", ENCLOSED, ids=case_id)
def test_a_ring_inside_a_mos_cell_has_no_tie_marker(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    layout, _ = kind.layout(params, case.name)
    top = layout.top_cell()
    assert shapes(layout, top, "Substrate").is_empty()
    assert texts(layout, top) == []
    assert not any(isinstance(device, Tie) for device in kind.schematic(params))
