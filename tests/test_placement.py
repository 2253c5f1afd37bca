"""Placement check tests.

Real mirror_simple layouts, small rows drawn here with klayout.db (Activ, GatPoly
fingers, Cont, Metal1 and labels), unreadable files, and the CLI on a one-case sweep.
The ring rule on square ptap and ntap rings drawn here (Activ and Metal1 annulus, pSD or
an NWell annulus, a contact chain of chosen gaps), alone and around a drawn row.
"""

import klayout.db as kdb
import pytest

from henlay import build, sweep
from henlay import cell as cells
from henlay.cells.mirror_simple import MirrorSimple
from henlay.check import placement
from henlay.devices import mim, mos
from henlay.devices.netlist import Mos
from henlay.tech import LAYERS

MIRROR = cells.get("mirror_simple")
# The schematic the drawn rows are named against: MR (g IN, d IN, s VSS) and
# MO (g IN, d OUT, s VSS), both in group ref_vs_out, no dummies.
PARAMS = MIRROR.from_dict({"type": "nmos", "w": 1.0, "l": 0.2, "units": 2, "ratio": 1,
                           "dummies": False})

# Drawn row geometry (nm): gate i spans x 400 + 600 i to 600 + 600 i, region j is
# centred at 600 j + 200, Activ from y0 to y0 + 1000.
L, W, PITCH = 200, 1000, 600


def box(top, name, x0, y0, x1, y1):
    top.shapes(top.layout().layer(*LAYERS[name])).insert(kdb.Box(x0, y0, x1, y1))


def tag(top, metal, net, x, y):
    top.shapes(top.layout().layer(*LAYERS[metal + ".text"])).insert(
        kdb.Text(net, kdb.Trans(x, y)))


def draw_row(top, y0, regions, gates):
    """One row: a gate net per finger, a net per diffusion region; each region and gate
    head has its own contact and Metal1 pad with its net's label."""
    n = len(gates)
    box(top, "Activ", 0, y0, PITCH * n + 400, y0 + W)
    for j, net in enumerate(regions):
        x = PITCH * j + 200
        box(top, "Cont", x - 80, y0 + 420, x + 80, y0 + 580)
        box(top, "Metal1", x - 120, y0 + 350, x + 120, y0 + 650)
        tag(top, "Metal1", net, x, y0 + 500)
    for i, net in enumerate(gates):
        x0 = 400 + PITCH * i
        box(top, "GatPoly", x0, y0 - 180, x0 + L, y0 + W + 500)
        box(top, "Cont", x0 + 20, y0 + W + 250, x0 + 180, y0 + W + 410)
        box(top, "Metal1", x0, y0 + W + 200, x0 + L, y0 + W + 460)
        tag(top, "Metal1", net, x0 + 100, y0 + W + 330)


def drawn(path, name, rows):
    """A GDS of one top cell `name` holding rows given as (y0, regions, gates)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for y0, regions, gates in rows:
        draw_row(top, y0, regions, gates)
    layout.write(str(path))
    print("drew", path.name, [regions for _, regions, _ in rows])
    return path


def judged(path, kind=MIRROR, params=PARAMS):
    report = placement.judge(path.stem, path, kind, params)
    print("judged", path.stem, "ok" if report.ok else report.faults, report.centroids)
    return report


def real_case(name, **values):
    params = {"type": "nmos", "w": 1.0, "l": 0.5, "units": 2, "ratio": 1}
    params.update(values)
    return sweep.Case(name, "mirror_simple", params, source="tests/test_placement.py")


def built(tmp_path, case):
    print("building", case.name)
    build.build_case(case, tmp_path, ("gds",))
    return tmp_path / "gds" / f"{case.name}.gds"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_real_mirror_passes(tmp_path, kind):
    case = real_case(f"pl_{kind}", type=kind, units=2, ratio=3)
    built(tmp_path, case)
    report = placement.check_case(case, tmp_path)
    print(report.faults, report.centroids, report.dummies, "dummies")
    assert report.ok and report.dummies == 2
    centres = report.centroids["ref_vs_out"]
    assert centres["MR"] == pytest.approx(centres["MO"], abs=placement.TOLERANCE_NM)


def test_centroid_matches_a_hand_calculation(tmp_path):
    case = real_case("pl_hand", w=1.0, l=0.5, units=2, ratio=1)
    report = judged(built(tmp_path, case), MIRROR, MIRROR.from_dict(case.params))
    # Row DUML R R O O O O R R DUMR: MR at fingers 1, 2, 7, 8 and MO at 3 to 6 of
    # equal gates, each centre at END_REGION + i (l + INNER_REGION) + l / 2.
    l = 500
    centre = lambda i: mos.END_REGION + i * (l + mos.INNER_REGION) + l / 2
    hand_mr = sum(centre(i) for i in (1, 2, 7, 8)) / 4
    hand_mo = sum(centre(i) for i in (3, 4, 5, 6)) / 4
    print("from the finger pitch: MR", hand_mr, "MO", hand_mo, "y", 1000 / 2)
    assert hand_mr == hand_mo == 340 + 4.5 * 880 + 250
    assert report.centroids["ref_vs_out"]["MR"] == (hand_mr, 500.0)
    assert report.centroids["ref_vs_out"]["MO"] == (hand_mo, 500.0)


def test_a_balanced_drawn_row_passes(tmp_path):
    path = drawn(tmp_path / "pl_rooR.gds", "pl_rooR",
                 [(0, ["VSS", "IN", "VSS", "OUT", "VSS", "OUT", "VSS", "IN", "VSS"], ["IN"] * 8)])
    report = judged(path)
    assert report.ok and report.centroids["ref_vs_out"]["MR"] == (2600.0, 500.0)


@pytest.mark.parametrize("regions, words", [
    (["VSS", "IN", "VSS", "OUT", "VSS"], "centroid of MO is 1200 nm right of MR's in x"),
    (["VSS", "OUT", "VSS", "IN", "VSS"], "centroid of MO is 1200 nm left of MR's in x"),
])
def test_unequal_centroids_in_x_fail(tmp_path, regions, words):
    path = drawn(tmp_path / "pl_x.gds", "pl_x", [(0, regions, ["IN"] * 4)])
    report = judged(path)
    assert report.faults == [f"pl_x: group ref_vs_out: {words}"]


@pytest.mark.parametrize("out_y, words", [
    (3000, "centroid of MO is 3000 nm above MR's in y"),
    (-3000, "centroid of MO is 3000 nm below MR's in y"),
])
def test_unequal_centroids_in_y_fail(tmp_path, out_y, words):
    path = drawn(tmp_path / "pl_y.gds", "pl_y",
                 [(0, ["VSS", "IN", "VSS"], ["IN"] * 2),
                  (out_y, ["VSS", "OUT", "VSS"], ["IN"] * 2)])
    report = judged(path)
    assert report.faults == [f"pl_y: group ref_vs_out: {words}"]


def test_a_device_it_cannot_name_fails(tmp_path):
    path = drawn(tmp_path / "pl_name.gds", "pl_name",
                 [(0, ["VSS", "IN", "VSS", "OUT", "VSS", "OUT", "VSS", "IN", "VSS"],
                   ["IN", "IN", "IN", "OUT", "IN", "IN", "IN", "IN"])])
    report = judged(path)
    assert len(report.faults) == 2
    assert report.faults[0].startswith("pl_name: cannot name NMOS device at 2.3, 0.5 um with "
                                       "nets gate OUT, drain/source ")
    assert "centroid of MO is" in report.faults[1]


def test_a_shorted_finger_is_a_dummy_not_a_device(tmp_path):
    path = drawn(tmp_path / "pl_dummy.gds", "pl_dummy",
                 [(0, ["VSS", "VSS", "IN", "VSS", "OUT", "VSS", "OUT", "VSS", "IN", "VSS", "VSS"],
                   ["VSS"] + ["IN"] * 8 + ["VSS"])])
    report = judged(path)
    assert report.ok and report.dummies == 2


class Ungrouped(MirrorSimple):
    name = "ungrouped"

    def groups(self, params):
        return {}


class Single(MirrorSimple):
    name = "single"

    def groups(self, params):
        return {"ref": ["MR"]}


class Ring(Ungrouped):
    name = "ring"
    ring = True


class Twins(MirrorSimple):
    """MR and MO on the same nets: their fingers cannot be told apart."""
    name = "twins"

    def schematic(self, params):
        return [Mos(name, "sg13_lv_nmos", "IN", "IN", "VSS", "VSS", 1.0, 0.2, 4)
                for name in ("MR", "MO")]


@pytest.mark.parametrize("kind, words", [
    (Ungrouped(), "the cell has devices (MO, MR) and no matched group"),
    (Single(), "group ref has 1 member(s) (MR): a group of one"),
    (Twins(), "devices MR, MO have the same nets"),
    (Ring(), "a ring cell needs ring_kind(params) to name its ring"),
])
def test_a_cell_without_a_matched_pair_fails(tmp_path, kind, words):
    path = drawn(tmp_path / "pl_g.gds", "pl_g",
                 [(0, ["VSS", "IN", "VSS", "OUT", "VSS", "OUT", "VSS", "IN", "VSS"], ["IN"] * 8)])
    report = judged(path, kind)
    assert report.faults and report.faults[0].startswith(f"pl_g: {words}")
    assert bool(report.notes) == isinstance(kind, Ring)


def test_a_member_without_fingers_fails(tmp_path):
    path = drawn(tmp_path / "pl_half.gds", "pl_half", [(0, ["VSS", "IN", "VSS"], ["IN"] * 2)])
    report = judged(path)
    assert report.faults == ["pl_half: group ref_vs_out: member MO has no fingers found in "
                             "the layout"]


def garble(path):
    good = drawn(path.with_name("good.gds"), "pl_bad", [(0, ["VSS", "IN", "VSS"], ["IN"] * 2)])
    data = good.read_bytes()
    path.write_bytes(data[:200] + bytes(range(256)) * 4 + data[1200:])


def several_tops(path):
    layout = kdb.Layout()
    layout.create_cell("pl_bad")
    layout.create_cell("other")
    layout.write(str(path))


@pytest.mark.parametrize("make, words", [
    (lambda path: None, "cannot read"),
    (lambda path: path.write_bytes(b""), "cannot read"),
    (lambda path: path.write_bytes(b"not a layout at all\n" * 20), "cannot read"),
    (garble, "cannot read"),
    (lambda path: kdb.Layout().write(str(path)), "has no top cell"),
    (several_tops, "has 2 top cells (other, pl_bad)"),
])
def test_a_layout_it_cannot_read_fails(tmp_path, make, words):
    path = tmp_path / "pl_bad.gds"
    make(path)
    report = judged(path)
    assert len(report.faults) == 1 and words in report.faults[0]
    assert report.faults[0].startswith("pl_bad: ")


def run_cli(tmp_path, capsys, pending_rows, miss=None, gds=None):
    """The CLI on a one-case sweep of mirror_simple; (exit code, printed lines)."""
    case = real_case("pl_cli")
    text = (f'[[case]]\nname = "pl_cli"\ncell = "mirror_simple"\n'
            f'params = {{ type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1 }}\n')
    if miss:
        text += f'miss = "{miss}"\n'
    (tmp_path / "s.toml").write_text(text)
    (tmp_path / "pending").write_text("".join(f"{row} a reason\n" for row in pending_rows))
    built(tmp_path / "build", case)
    if gds:
        gds(tmp_path / "build" / "gds" / "pl_cli.gds")
    code = placement.main([str(tmp_path / "s.toml"), "--build", str(tmp_path / "build"),
                           "--pending", str(tmp_path / "pending")])
    lines = capsys.readouterr().out.splitlines()
    print(code, lines)
    return code, lines


def lopsided(path):
    drawn(path, "pl_cli", [(0, ["VSS", "IN", "VSS", "OUT", "VSS"], ["IN"] * 4)])


def test_cli_passes_a_drawn_mirror(tmp_path, capsys):
    code, lines = run_cli(tmp_path, capsys, ["henlay:check:placement"])
    assert code == 0 and "PASS pl_cli" in lines
    assert lines[-1] == "placement: 1 passed, 0 failed, 0 listed misses"


def test_cli_keeps_a_listed_miss(tmp_path, capsys):
    key = "henlay:placement:pl_cli"
    code, lines = run_cli(tmp_path, capsys, [key], miss=key, gds=lopsided)
    assert code == 0 and lines[-1] == "placement: 0 passed, 0 failed, 1 listed misses"
    assert any(line.startswith("MISS pl_cli: group ref_vs_out: centroid of MO is 1200 nm right")
               for line in lines)


@pytest.mark.parametrize("rows, miss, gds, words", [
    (["henlay:check:placement"], None, lopsided, "FAIL pl_cli: group ref_vs_out: centroid"),
    (["henlay:placement:pl_cli"], "henlay:placement:pl_cli", None, "remove the row"),
    (["henlay:check:placement"], "henlay:placement:pl_cli", lopsided, "is not a row of"),
    (["henlay:check:placement"], None, lambda path: path.unlink(), "cannot read"),
])
def test_cli_fails_on_a_fault(tmp_path, capsys, rows, miss, gds, words):
    code, lines = run_cli(tmp_path, capsys, rows, miss=miss, gds=gds)
    assert code == 1 and any(line.startswith("FAIL") and words in line for line in lines)


# Ring geometry (nm): contact centres on a square centre line from (RING_X, RING_Y),
# STEP apart for a gap of 180 nm; the band is BAND wide on that line.
RING_X, RING_Y, STEP, BAND, CONT = -1000, -1500, 340, 500, 160
ROW = ["IN", "VSS", "OUT", "VSS", "IN"]        # MR, MO, MO, MR: one centroid


def side(start, gaps):
    """Contact centres along one side: the first at `start`, then one after each gap."""
    centres = [start]
    for gap in gaps:
        centres.append(centres[-1] + CONT + gap)
    return centres


def annulus(x0, y0, x1, y1, width):
    return kdb.Region(kdb.Box(x0, y0, x1, y1)) - kdb.Region(
        kdb.Box(x0 + width, y0 + width, x1 - width, y1 - width))


def draw_ring(top, kind="substrate", across=None, over=None, up=None, x=RING_X, y=RING_Y,
              cut=(), bar=False):
    """A closed ring whose bottom side has contact gaps `across`, its top side `over`
    (of the same length) and its left and right sides `up`; `cut` names the layers cut
    across the right side, `bar` adds an Activ and Metal1 bar across the hole."""
    across = across or [180] * 15
    up = up or [180] * 15
    xs, ys = side(x, across), side(y, up)
    tops = side(x, over or across)
    assert tops[-1] == xs[-1], "the top and bottom sides differ in length"
    half = BAND // 2
    band = annulus(xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half, BAND)
    if bar:
        middle = (ys[0] + ys[-1]) // 2
        band += kdb.Region(kdb.Box(xs[0], middle - half, xs[-1], middle + half))
    gap = kdb.Region(kdb.Box(xs[-1] - half, middle_y(ys) - 250, xs[-1] + half,
                             middle_y(ys) + 250))
    layout = top.layout()
    for name in ("Activ", "Metal1"):
        shapes = band - gap if name in cut else band
        top.shapes(layout.layer(*LAYERS[name])).insert(shapes.merged())

    # Cover a substrate ring in pSD, an nwell ring in an NWell annulus.
    implant = "pSD" if kind == "substrate" else "NWell"
    reach = 100 if kind == "substrate" else 400
    cover = annulus(xs[0] - half - reach, ys[0] - half - reach, xs[-1] + half + reach,
                    ys[-1] + half + reach, BAND + 2 * reach)
    if bar:
        cover += band
    top.shapes(layout.layer(*LAYERS[implant])).insert(cover.merged())

    # Put the contacts on the centre line, one at each corner.
    centres = [(cx, ys[0]) for cx in xs] + [(cx, ys[-1]) for cx in tops]
    centres += [(xs[0], cy) for cy in ys[1:-1]] + [(xs[-1], cy) for cy in ys[1:-1]]
    for cx, cy in centres:
        box(top, "Cont", cx - CONT // 2, cy - CONT // 2, cx + CONT // 2, cy + CONT // 2)
    return len(centres)


def middle_y(ys):
    return (ys[0] + ys[-1]) // 2


def ring_gds(path, rows=(), **ring):
    """A GDS of one top cell named after the file: rows as drawn() takes them, and a ring
    given by draw_ring()'s keywords (none for `ring=None`)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for y0, regions, gates in rows:
        draw_row(top, y0, regions, gates)
    rings = ring.pop("rings", [ring])
    for each in rings:
        print("drew ring", path.name, each.get("kind", "substrate"),
              draw_ring(top, **each), "contacts")
    layout.write(str(path))
    return path


class RingCell(Ungrouped):
    name = "ring_cell"
    ring = True

    def __init__(self, kind="substrate"):
        self.kind = kind

    def schematic(self, params):
        return []

    def ring_kind(self, params):
        return self.kind


class Ringed(MirrorSimple):
    name = "ringed"

    def ring_kind(self, params):
        return "substrate"


def assert_no_open_in_notes(report):
    assert not any("ring open" in note for note in report.notes)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_a_closed_ring_cell_passes(tmp_path, kind):
    path = ring_gds(tmp_path / "pl_ring.gds", kind=kind)
    report = judged(path, RingCell(kind))
    print(report.notes)
    assert report.ok
    assert any(f"{kind} ring closed around 0 finger(s): one hole, 60 contacts" in note
               for note in report.notes)
    assert_no_open_in_notes(report)


def test_a_closed_ring_around_a_mirror_passes_both_rules(tmp_path):
    path = ring_gds(tmp_path / "pl_ringed.gds", rows=[(0, ROW, ["IN"] * 4)])
    report = judged(path, Ringed())
    print(report.notes)
    assert report.ok and set(report.centroids["ref_vs_out"]) == {"MR", "MO"}
    assert any("substrate ring closed around 4 finger(s)" in note for note in report.notes)
    assert_no_open_in_notes(report)


def test_a_mirror_with_a_ring_still_gets_its_centroid_rule(tmp_path):
    path = ring_gds(tmp_path / "pl_ringed.gds", rows=[(0, ROW[:3] + ["VSS"], ["IN"] * 3)])
    report = judged(path, Ringed())
    assert len(report.faults) == 1 and "centroid of MO is" in report.faults[0]


@pytest.mark.parametrize("cut, words", [
    (("Activ", "Metal1"), "substrate ring open: Activ under pSD without nSD outside NWell "
                          "and Metal1 broken at 3.85, 0.8 to 4.35, 1.3 um"),
    (("Metal1",), "substrate ring open: Metal1 broken at"),
    (("Activ",), "substrate ring open: Activ under pSD without nSD outside NWell broken "
                 "at"),
])
def test_a_ring_cut_through_fails_open(tmp_path, cut, words):
    path = ring_gds(tmp_path / "pl_cut.gds", cut=cut)
    report = judged(path, RingCell())
    assert len(report.faults) == 1 and report.faults[0].startswith(f"pl_cut: {words}")


@pytest.mark.parametrize("gap, ok", [(180, True), (340, True), (345, False)])
def test_a_contact_gap_longer_than_the_pitch_fails_open(tmp_path, gap, ok):
    # Give the bottom side one gap of `gap` nm and the top side the same length.
    across = [180] * 7 + [gap] + [180] * 7
    over = [180] * 13 + [(gap + 180) // 2, (gap + 180 + 1) // 2]
    path = ring_gds(tmp_path / "pl_chain.gds", across=across, over=over)
    report = judged(path, RingCell())
    assert report.ok == ok
    if not ok:
        assert report.faults == [
            "pl_chain: substrate ring open: contact chain broken: the largest gap between "
            "neighbouring contacts is 345 nm, more than the 340 nm pitch (Cnt.a + Cnt.b), "
            "at 1.6325, -1.5 um"]
    else:
        assert any(f"widest gap {gap} nm" in note for note in report.notes)
        assert_no_open_in_notes(report)


def test_a_ring_without_contacts_fails_open(tmp_path):
    path = ring_gds(tmp_path / "pl_bare.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(*LAYERS["Cont"]))
    layout.write(str(path))
    report = judged(path, RingCell())
    assert report.faults == ["pl_bare: substrate ring open: contact chain broken: no Cont "
                             "lies on the ring"]


def test_a_ring_with_two_holes_fails(tmp_path):
    path = ring_gds(tmp_path / "pl_bar.gds", bar=True)
    report = judged(path, RingCell())
    assert len(report.faults) == 1 and "has 2 holes; a ring encloses one area" in \
        report.faults[0]
    assert "ring open" not in report.faults[0]


def test_two_rings_fail(tmp_path):
    path = ring_gds(tmp_path / "pl_two.gds", rings=[{}, {"x": 8000}])
    report = judged(path, RingCell())
    assert len(report.faults) == 1
    assert report.faults[0].startswith("pl_two: substrate ring: 2 closed loops of Activ under "
                                       "pSD without nSD outside NWell and Metal1")


def test_a_device_outside_the_ring_fails(tmp_path):
    path = ring_gds(tmp_path / "pl_out.gds", rows=[(0, ROW, ["IN"] * 4)], x=6000)
    report = judged(path, Ringed())
    assert report.faults == ["pl_out: substrate ring: NMOS device at 0.5, 0.5 um lies "
                             "outside the ring (and 3 more)"]


@pytest.mark.parametrize("drawn_kind, judged_kind, words", [
    ("nwell", "substrate", "substrate ring open: no Activ under pSD without nSD outside "
                           "NWell lies under Metal1"),
    ("substrate", "nwell", "nwell ring open: no Activ in NWell outside pSD lies under "
                           "Metal1"),
])
def test_a_ring_of_the_other_kind_fails_open(tmp_path, drawn_kind, judged_kind, words):
    path = ring_gds(tmp_path / "pl_kind.gds", kind=drawn_kind)
    report = judged(path, RingCell(judged_kind))
    assert report.faults == [f"pl_kind: {words}"]


def cover_with_nsd(path, box_=None):
    """Draw nSD over a ring's pSD, or over one box of it."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    cover = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["pSD"])))
    if box_:
        cover &= kdb.Region(kdb.Box(*box_))
    top.shapes(layout.layer(*LAYERS["nSD"])).insert(cover)
    layout.write(str(path))
    print("drew nSD over", path.name, cover.bbox())
    return path


def test_a_substrate_ring_under_nsd_is_no_tie(tmp_path):
    # Read Activ under both implants as N+, as the rule script does.
    path = cover_with_nsd(ring_gds(tmp_path / "pl_nsd.gds"))
    report = judged(path, RingCell())
    assert report.faults == ["pl_nsd: substrate ring open: no Activ under pSD without nSD "
                             "outside NWell lies under Metal1"]


def test_nsd_over_one_side_opens_a_substrate_ring(tmp_path):
    path = cover_with_nsd(ring_gds(tmp_path / "pl_nsd_side.gds"), (3000, 0, 5000, 1000))
    report = judged(path, RingCell())
    assert len(report.faults) == 1 and report.faults[0].startswith(
        "pl_nsd_side: substrate ring open: Activ under pSD without nSD outside NWell broken "
        "at")


def test_nsd_over_an_nwell_ring_keeps_it_a_tie(tmp_path):
    # In NWell, nSD over Activ without pSD only repeats the default N+.
    path = ring_gds(tmp_path / "pl_nsd_well.gds", kind="nwell")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["nSD"])).insert(top.bbox().enlarged(100, 100))
    layout.write(str(path))
    report = judged(path, RingCell("nwell"))
    assert report.ok and any("nwell ring closed around 0 finger(s)" in note
                             for note in report.notes)


def test_a_ring_cell_with_a_wrong_ring_kind_fails(tmp_path):
    path = ring_gds(tmp_path / "pl_odd.gds")
    report = judged(path, RingCell("guard"))
    assert report.faults == ["pl_odd: ring_kind() gave 'guard'; a ring is '', 'substrate' "
                             "or 'nwell'"]


@pytest.mark.parametrize("make, words", [
    (lambda path: None, "cannot read"),
    (garble, "cannot read"),
    (lambda path: kdb.Layout().write(str(path)), "has no top cell"),
])
def test_a_ring_layout_it_cannot_read_fails(tmp_path, make, words):
    path = tmp_path / "pl_bad.gds"
    make(path)
    report = judged(path, RingCell())
    assert len(report.faults) == 1 and words in report.faults[0]
    assert report.faults[0].startswith("pl_bad: ")


def test_the_largest_of_two_contact_gaps_is_reported(tmp_path):
    across = [180] * 7 + [400] + [180] * 7
    over = [180] * 6 + [740] + [180] * 7
    report = judged(ring_gds(tmp_path / "pl_two_gaps.gds", across=across, over=over),
                    RingCell())
    assert report.faults == [
        "pl_two_gaps: substrate ring open: contact chain broken: the largest gap between "
        "neighbouring contacts is 740 nm, more than the 340 nm pitch (Cnt.a + Cnt.b), at "
        "1.49, 3.6 um"]


# Internal nets named along their stacks: the cascode mirrors' NR and NO carry no label.

def finger(gate, drain, source):
    return placement.Finger("NMOS", gate, drain, source, 2, 0, 0)


def stack_schematic():
    return [Mos("MR", "sg13_lv_nmos", "NR", "IN", "VSS", "VSS", 1.0, 0.5, 2),
            Mos("MO", "sg13_lv_nmos", "NO", "IN", "VSS", "VSS", 1.0, 0.5, 2),
            Mos("MCR", "sg13_lv_nmos", "IN", "VB", "NR", "VSS", 1.0, 0.5, 2),
            Mos("MCO", "sg13_lv_nmos", "OUT", "VB", "NO", "VSS", 1.0, 0.5, 2)]


@pytest.mark.parametrize("order", ["cascodes first", "mirrors first"])
def test_internal_nets_are_named_along_their_stacks(order):
    fingers = [finger("IN", "$1", "VSS"), finger("IN", "$2", "VSS"),
               finger("VB", "IN", "$1"), finger("VB", "OUT", "$2")]
    if order == "cascodes first":
        fingers = fingers[2:] + fingers[:2]
    report = placement.Report("t")
    names = placement.internal_names(report, fingers, stack_schematic())
    print(order, names, report.faults)
    assert names == {"$1": "NR", "$2": "NO"} and report.ok


def test_a_net_in_two_pieces_fails():
    # NR's column cut: the two cascode fingers of MCR sit on two unlabelled pieces.
    fingers = [finger("VB", "IN", "$1"), finger("VB", "IN", "$3"),
               finger("IN", "$1", "VSS"), finger("VB", "OUT", "$2"), finger("IN", "$2", "VSS")]
    report = placement.Report("t")
    placement.internal_names(report, fingers, stack_schematic())
    print(report.faults)
    assert any("NR is in two pieces" in fault for fault in report.faults)


def test_an_unnameable_internal_net_is_reported():
    # Both mirror devices' drains on one unlabelled net fit no schematic device alone.
    fingers = [finger("IN", "$1", "VSS"), finger("IN", "$1", "VSS")]
    report = placement.Report("t")
    placement.name_fingers(report, fingers, stack_schematic(), {"MR": "mirror", "MO": "mirror"})
    print(report.faults)
    assert any("cannot name" in fault for fault in report.faults)


@pytest.mark.parametrize("cell, values", [
    ("mirror_cascode", dict(form="low_voltage")),
    ("mirror_cascode", dict(form="stacked", type="pmos", ratio=2, units=1)),
    ("mirror_regcascode", dict(ratio=4, units=1)),
])
def test_a_drawn_cascode_mirror_passes_by_its_internal_nets(tmp_path, cell, values):
    case = sweep.Case("t_cascode", cell, values, source="tests/test_placement.py")
    build.build_case(case, tmp_path, ("gds",))
    kind = cells.get(cell)
    params = kind.from_dict(values)
    report = placement.judge("t_cascode", tmp_path / "gds" / "t_cascode.gds", kind, params)
    print(cell, values, report.faults, report.centroids)
    assert report.ok and set(report.centroids) == set(kind.groups(params))


class SwappedCascodes(cells.get("mirror_cascode").__class__):
    """A schematic whose cascodes sit on each other's mirror drains."""

    def schematic(self, params):
        devices = super().schematic(params)
        swap = {"NR": "NO", "NO": "NR"}
        return [Mos(d.name, d.model, d.d, d.g, swap.get(d.s, d.s), d.b, d.w, d.l, d.ng)
                if d.name in ("MCR", "MCO") else d for d in devices]


class MiswiredGate(cells.get("mirror_cascode").__class__):
    """A schematic whose output cascode takes IN on its gate, as in the stacked form."""

    def schematic(self, params):
        return [Mos(d.name, d.model, d.d, "IN", d.s, d.b, d.w, d.l, d.ng)
                if d.name == "MCO" else d for d in super().schematic(params)]


@pytest.mark.parametrize("kind, ok", [(SwappedCascodes(), True), (MiswiredGate(), False)],
                         ids=["internal nets relabelled", "output cascode gate on IN"])
def test_a_cascode_schematic_against_its_layout(tmp_path, kind, ok):
    # Swapping the unlabelled NR and NO gives the same circuit under other names, and
    # the checker names it so; a gate on another labelled net can't be named.
    values = dict(form="low_voltage")
    case = sweep.Case("t_schematic", "mirror_cascode", values, source="tests/test_placement.py")
    build.build_case(case, tmp_path, ("gds",))
    report = placement.judge("t_schematic", tmp_path / "gds" / "t_schematic.gds", kind,
                             kind.from_dict(values))
    print(report.faults)
    assert report.ok == ok
    if not ok:
        assert any("cannot name" in fault for fault in report.faults)


# npn13G2 devices, judged by the centroid of their emitter windows.

NPN_PAIR = cells.get("npn_pair")


class Reordered(NPN_PAIR.__class__):
    """An npn pair drawn in the order given instead of ABBA."""

    def __init__(self, order, left_dummy=None):
        self.order, self.left_dummy = order, left_dummy

    def row(self, params):
        found = super().row(params)
        places = ["QA" if letter == "A" else "QB" for letter in self.order]
        found.devices = [self.left_dummy or ""] + places + [""]
        return found


def judged_npn(tmp_path, kind, values, name="t_npn"):
    params = kind.from_dict(values)
    layout, _ = kind.layout(params, name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    report = placement.judge(name, path, kind, params)
    print(name, report.faults, report.centroids)
    return report


@pytest.mark.parametrize("order, words", [("AABB", "right of QA's"), ("BBAA", "left of QA's")])
def test_npn_centroids_unequal_in_both_orders_fail(tmp_path, order, words):
    report = judged_npn(tmp_path, Reordered(order), dict(nx=1, units=1))
    assert not report.ok and any(f"centroid of QB is" in fault and words in fault
                                 for fault in report.faults)


def test_a_dummy_wired_as_a_device_is_counted(tmp_path):
    # The left dummy on A's nets adds an A device at the row's end: the checker must
    # count it and find A's centroid moved.
    report = judged_npn(tmp_path, Reordered("ABBA", left_dummy="QA"), dict(nx=1, units=1))
    assert not report.ok and any("centroid of QB" in fault for fault in report.faults)


def test_npn_centroid_matches_a_hand_calculation(tmp_path):
    # Devices at places 0 to 5 (dummies at the ends), pitch = ring width less one side
    # (6.3 um - 0.5 um), each emitter window centred 3.15 um in from its ring's left edge
    # and 3.13 um up from its bottom: A at places 1 and 4.
    report = judged_npn(tmp_path, NPN_PAIR, dict(nx=1, units=1))
    pitch, inset_x, inset_y = 5800, 3150, 3130
    hand = ((1 * pitch + inset_x + 4 * pitch + inset_x) / 2, inset_y)
    print("hand", hand, "checker", report.centroids["a_vs_b"]["QA"])
    assert report.ok and report.centroids["a_vs_b"]["QA"] == pytest.approx(hand, abs=1)


def test_an_npn_pair_in_a_ring_passes_with_its_device_rings_inside(tmp_path):
    # Each npn13G2 brings its own tie ring; they lie in the enclosing ring's hole.
    report = judged_npn(tmp_path, NPN_PAIR, dict(nx=1, units=1, ring="substrate"))
    assert report.ok and any("ring closed" in note for note in report.notes)


class CutNpnRing(NPN_PAIR.__class__):
    """An npn pair whose enclosing ring is cut on its left side."""

    def draw(self, top, params):
        drawn = super().draw(top, params)
        box = top.bbox()
        cut = kdb.Box(box.left - 10, box.center().y - 200, box.left + 2000, box.center().y + 200)
        for name in ("Activ", "Metal1"):
            index = top.layout().layer(*LAYERS[name])
            region = kdb.Region(top.shapes(index)) - kdb.Region(cut)
            top.shapes(index).clear()
            top.shapes(index).insert(region)
        return drawn


def test_a_cut_ring_around_npn_devices_fails(tmp_path):
    report = judged_npn(tmp_path, CutNpnRing(), dict(nx=1, units=1, ring="substrate"))
    assert not report.ok


# cap_cmim arrays, judged by the centroids of their MIM areas and by the array rule.

ARRAY = cells.get("cmim_array")


class Placed(ARRAY.__class__):
    """A cmim array drawn in a pattern given here, letters top row first (d a dummy)."""

    def __init__(self, text):
        self.text = text

    def pattern(self, params):
        lines = self.text.split()
        places = [-1 if letter == "d" else ord(letter) - 65
                  for line in reversed(lines) for letter in line]
        return mim.Pattern(len(lines), len(lines[0]), tuple(places))


def judged_array(tmp_path, kind, values, edit=None, name="t_cmim"):
    params = kind.from_dict(values)
    layout, _ = kind.layout(params, name)
    top = layout.top_cell()
    top.flatten(True)
    if edit:
        edit(layout, top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    report = placement.judge(name, path, kind, params)
    print(name, report.faults, report.centroids)
    return report


@pytest.mark.parametrize("text, words", [
    ("AABB", "centroid of C2 is 13360 nm right of C1's in x"),
    ("BBAA", "centroid of C2 is 13360 nm left of C1's in x"),
    ("BB AA", "above C1's in y"), ("AA BB", "below C1's in y")])
def test_cmim_centroids_unequal_in_both_orders_fail(tmp_path, text, words):
    report = judged_array(tmp_path, Placed(text), dict(w=5.0, l=5.0, groups=[2, 2],
                                                       dummies=False))
    assert not report.ok and any(words in fault for fault in report.faults)
    assert any("from the array's centre" in fault or "the array's centre" in fault
               for fault in report.faults)


def test_cmim_centroid_matches_a_hand_calculation(tmp_path):
    # 4 x 4 places of 5 um units. Across: the plate is 5.04 um wide, 0.02 um past the
    # MIM on each side, so units stand TM1.b + 0.04 = 1.68 um apart, a 6.68 um pitch.
    # Up: two tracks under a row, the plates reach 1.5 + 4 + 1 + 0.95 um under the MIM
    # and keep TM1.b to the plate 0.02 um over the next MIM, a 5 + 9.11 um pitch.
    report = judged_array(tmp_path, ARRAY, dict(w=5.0, l=5.0, groups=[2, 2]))
    hand = ((3 * 6680 + 5000) / 2, (3 * 14110 + 5000) / 2)
    print("hand", hand, "checker", report.centroids["groups"]["C1"])
    assert report.ok and report.centroids["groups"]["C1"] == pytest.approx(hand, abs=0.5)
    assert report.centroids["array"]["centre"] == pytest.approx(hand, abs=0.5)


def unit_at(layout, top, column, row, pitch=(6680, 14110)):
    """The MIM shape of the unit at a place, and its layer."""
    index = layout.layer(*LAYERS["MIM"])
    where = kdb.Point(column * pitch[0] + 2500, row * pitch[1] + 2500)
    found = [shape for shape in top.shapes(index).each() if shape.bbox().contains(where)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("column, row", [(0, 0), (2, 3)])
def test_a_missing_dummy_fails(tmp_path, column, row):
    def drop(layout, top):
        top.shapes(layout.layer(*LAYERS["MIM"])).erase(unit_at(layout, top, column, row))

    report = judged_array(tmp_path, ARRAY, dict(w=5.0, l=5.0, groups=[2, 2]), drop)
    assert not report.ok
    assert any("no MIM unit at" in fault for fault in report.faults)


def test_a_dummy_ring_with_a_live_unit_on_its_edge_fails(tmp_path):
    report = judged_array(tmp_path, Placed("dddd dABd dBAd dddA"), dict(w=5.0, l=5.0,
                                                                        groups=[2, 2]))
    assert not report.ok
    assert any("is no dummy: the dummy ring is broken" in fault for fault in report.faults)


def test_a_group_swapped_with_another_fails(tmp_path):
    # C1 and C2 exchange one pair of units of the 2:6 pattern BBAB / BABB.
    report = judged_array(tmp_path, Placed("BABB BBBA"), dict(w=5.0, l=5.0, groups=[2, 6],
                                                              dummies=False))
    assert not report.ok and any("centroid of C2 is" in fault for fault in report.faults)


def test_a_lone_group_off_the_array_centre_fails(tmp_path):
    report = judged_array(tmp_path, Placed("AAAAd"), dict(w=5.0, l=5.0, groups=[4],
                                                          dummies=False))
    assert not report.ok
    assert any("centroid of C1 is" in fault and "left of the array's centre" in fault
               for fault in report.faults)


def test_units_of_two_sizes_fail(tmp_path):
    def grow(layout, top):
        shape = unit_at(layout, top, 1, 0)
        shape.box = shape.box.enlarged(0, 100)

    report = judged_array(tmp_path, ARRAY, dict(w=5.0, l=5.0, groups=[2, 2], dummies=False),
                          grow)
    assert not report.ok and any("of 2 sizes" in fault for fault in report.faults)


def test_real_arrays_pass_with_one_group_and_in_a_ring(tmp_path):
    for values in (dict(w=5.0, l=5.0, groups=[4]), dict(w=3.0, l=4.0, groups=[2, 4],
                                                        dummies=False, ring="substrate")):
        report = judged_array(tmp_path, ARRAY, values)
        assert report.ok and any("array of" in note for note in report.notes)
    assert any("ring closed" in note for note in report.notes)
