"""Matched pair drawing rules."""

import pytest

from henlay import cell as cells
from henlay import sweep
from henlay.check import rules
from henlay.devices import mos, pair
from henlay.devices.mos import BREAK, END_REGION, INNER_REGION

PAIRS = ("pair_interdigitated", "pair_centroid")
ONE_ROW = cells.get("pair_interdigitated")


def drawn_cases():
    return [case for case in sweep.load_all(sweep.sweep_files())
            if case.drawn and case.cell in PAIRS]


@pytest.mark.parametrize("case", drawn_cases(), ids=lambda case: case.name)
def test_no_dummy_has_a_voltage_across_it(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    dummies = [device for device in kind.schematic(params) if device.name.startswith("DUM")]
    print(case.name, [(d.name, d.d, d.g, d.s) for d in dummies])
    assert all(len({d.d, d.g, d.s, d.b}) == 1 for d in dummies)
    layout, drawn = kind.layout(params, "t")
    named = {device.name for device in drawn.devices}
    assert {device.name for device in dummies} <= named


def diffusion(row):
    """Drain diffusion width (nm, per um of w) of each net, from the row's plan."""
    widths = {}
    fingers = [name for name in row.fingers if name != BREAK]
    layout = mos.plan(row.fingers, 500)
    ends = {index for start, end in layout.islands for index, x in enumerate(layout.centres)
            if x - start < END_REGION or end - x < END_REGION}
    for index, net in enumerate(row.regions):
        widths[net] = widths.get(net, 0) + (END_REGION if index in ends else INNER_REGION)
    return widths, len(fingers)


@pytest.mark.parametrize("units", range(1, 9))
@pytest.mark.parametrize("dummies", [True, False])
def test_a_and_b_have_equal_drain_diffusion_and_equal_ends(units, dummies):
    params = pair.Params(type="nmos", w=1.0, l=0.5, units=units, dummies=dummies)
    row = ONE_ROW.row(params)
    widths, count = diffusion(row)
    print(units, dummies, widths)
    assert widths["DA"] == widths["DB"]
    # The row's two live ends are one drain of each device. One unit ends on DA at both
    # ends, and its two DB regions face the dummy between them instead.
    live = [net for net in row.regions if net in ("DA", "DB")]
    if units > 1:
        assert sorted([live[0], live[-1]]) == ["DA", "DB"]
    else:
        assert (live[0], live[-1]) == ("DA", "DA") and "" in row.fingers[3:-3]


@pytest.mark.parametrize("units", range(1, 7))
def test_drains_beside_a_break_face_alike(units):
    params = pair.Params(type="nmos", w=1.0, l=0.5, units=units)
    row = ONE_ROW.row(params)
    facing = {"DA": [], "DB": []}
    regions = iter(row.regions)
    islands, current = [], []
    for name in row.fingers + [BREAK]:
        if name == BREAK:
            islands.append([next(regions) for _ in range(len(current) + 1)])
            current = []
        else:
            current.append(name)
    for left, right in zip(islands, islands[1:]):
        for mine, other in ((left[-1], right[0]), (right[0], left[-1])):
            if mine in facing:
                facing[mine].append("own" if other == mine else
                                    "rail" if other == "VSS" else "other")
    print(units, facing)
    assert sorted(facing["DA"]) == sorted(facing["DB"])


@pytest.mark.parametrize("values", [
    dict(type="nmos", w=1.0, l=0.5, units=2),
    dict(type="pmos", w=0.3, l=0.13, units=1),
    dict(type="nmos", w=10.0, l=2.0, units=3, current=400.0),
    dict(type="pmos", w=5.0, l=2.0, units=4, dummies=False),
], ids=str)
def test_buses_of_a_and_b_are_mirror_images(values):
    params = ONE_ROW.from_dict(values)
    layout, drawn = ONE_ROW.layout(params, "t")
    w = round(params.w * 1000)
    box = {net: shape for net, (_, shape) in drawn.buses.items()}
    # Distances from the row's edges: A's gate and B's drain above, the others below.
    above = {net: box[net].bottom - w for net in ("GA", "DB")}
    below = {net: -box[net].top for net in ("GB", "DA")}
    print(above, below)
    assert above["GA"] == below["GB"] and above["DB"] == below["DA"]
    assert box["GA"].height() == box["GB"].height() and box["DA"].height() == box["DB"].height()
    # S runs over the row, centred on it to the grid.
    assert abs(box["S"].center().y * 2 - w) <= 5


def written(tmp_path, kind, values):
    params = kind.from_dict(values)
    layout, _ = kind.layout(params, "t")
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return rules.judge("t", path)


def test_a_large_one_row_pair_keeps_its_ties_within_lu_b(tmp_path):
    # Ties above and below the row: the set that broke LU.b at 21.35 um is drawn now.
    report = written(tmp_path, ONE_ROW, dict(type="nmos", w=10.0, l=2.0, units=8,
                                              current=5000.0))
    print(report.figures)
    assert report.ok and report.lu_b < 12000


def test_the_drawer_and_the_rule_script_agree_on_lu_b(tmp_path):
    centroid = cells.get("pair_centroid")
    # 19.35 um at 4 mA a device is drawn, and the script measures the same reach.
    report = written(tmp_path, centroid, dict(type="nmos", w=10.0, l=2.0, units=8,
                                               current=4000.0))
    print(report.figures)
    assert report.ok and report.lu_b == 19350
    # 21.35 um at 5 mA is refused, naming the current and LU.b.
    with pytest.raises(ValueError, match="current: .* 21.35 um .* LU.b 20 um"):
        centroid.from_dict(dict(type="nmos", w=10.0, l=2.0, units=8, current=5000.0))
