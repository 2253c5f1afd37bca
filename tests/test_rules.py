"""Own LU.b and wide-line spacing check tests.

Small layouts drawn here with klayout.db just inside and just past each number, unequal
line widths, notches, jogged bands, the implant readings shared with the placement
checker, unreadable files, and the CLI on a one-case sweep.
"""

import math

import klayout.db as kdb
import pytest

from henlay import build, sweep
from henlay.check import layers, rules
from henlay.tech import LAYERS


def drawn(path, shapes, name=None):
    """A GDS of one top cell holding shapes given as (layer, x0, y0, x1, y1) in nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name or path.stem)
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Box(*box))
    layout.write(str(path))
    print("drew", path.name, len(shapes), "shapes")
    return path


def judged(path):
    report = rules.judge(path.stem, path)
    print("judged", path.stem, "ok" if report.ok else report.faults, "|", report.figures)
    return report


# LU.b: a 1 um tie at the origin with one contact, and an N+ box placed by its far corner.
TIE = [("Activ", 0, 0, 1000, 1000), ("pSD", -100, -100, 1100, 1100),
       ("Cont", 420, 420, 580, 580)]


def nplus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


@pytest.mark.parametrize("label, shapes, distance", [
    ("x_inside", nplus(-19995, 200, -19495, 800), 19995),
    ("x_past", nplus(-20005, 200, -19505, 800), 20005),
    ("y_inside", nplus(200, 1500, 800, 20995), 19995),
    ("y_past", nplus(200, 1505, 800, 21005), 20005),
    ("diagonal_exact", nplus(-12000, -16000, -11500, -15500), 20000),
    ("diagonal_inside", nplus(-11995, -16000, -11500, -15500), 19998),
    ("diagonal_past", nplus(-12000, -16005, -11500, -15500), 20005),
])
def test_lu_b_at_its_limit(tmp_path, label, shapes, distance):
    report = judged(drawn(tmp_path / f"lu_{label}.gds", TIE + shapes))
    assert report.lu_b == distance
    assert report.ok == (distance <= 20000)
    if not report.ok:
        assert report.faults[0].startswith("LU.b: N+ at (")


def test_lu_b_distance_matches_a_hand_calculation(tmp_path):
    # The N+ corner lies 12 um left of and 16 um below the tie's corner: 20 um.
    report = judged(drawn(tmp_path / "lu_hand.gds",
                          TIE + nplus(-12000, -16000, -11000, -15000)))
    hand = math.hypot(12.0, 16.0)
    print("expected", hand, "um; reported", report.lu_b / 1000, "um at", report.lu_b_where)
    assert hand == 20.0 and report.lu_b / 1000 == hand
    assert report.lu_b_where == (-12000, -16000) and report.ok


@pytest.mark.parametrize("label, shapes, words", [
    ("no_contact", [("Activ", 0, 0, 1000, 1000), ("pSD", -100, -100, 1100, 1100),
                    ("Activ", 2000, 0, 3000, 1000)], "no substrate tie"),
    ("nsd_over_psd", TIE + [("Activ", 30000, 0, 31000, 1000), ("pSD", 29900, -100, 31100, 1100),
                            ("nSD", 29900, -100, 31100, 1100)], "um from the nearest"),
])
def test_lu_b_fails_without_a_tie_in_reach(tmp_path, label, shapes, words):
    report = judged(drawn(tmp_path / f"lu_{label}.gds", shapes))
    assert not report.ok and words in report.faults[0]


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    report = judged(drawn(tmp_path / "lu_nwell.gds",
                          [("NWell", -500, -500, 1500, 1500), ("Activ", 0, 0, 1000, 1000)]))
    assert report.ok and report.lu_b is None and "no N+ outside NWell" in report.figures


# Wide-line spacing: a wide line at the origin and a neighbour to its right.
def pair(layer, wide, height, space, neighbour, run):
    return [(layer, 0, 0, wide, height), (layer, wide + space, 0, wide + space + neighbour, run)]


@pytest.mark.parametrize("label, shapes, rule, space", [
    ("m1_inside", pair("Metal1", 305, 5000, 220, 160, 1005), "M1.e", None),
    ("m1_past", pair("Metal1", 305, 5000, 215, 160, 1005), "M1.e", 215),
    ("m1_short_run", pair("Metal1", 305, 5000, 215, 160, 995), None, None),
    ("m1_not_wide", pair("Metal1", 300, 5000, 215, 160, 1005), None, None),
    ("m2_inside", pair("Metal2", 395, 5000, 240, 200, 1005), "M2.e", None),
    ("m2_past", pair("Metal2", 395, 5000, 235, 200, 1005), "M2.e", 235),
    ("m3_past", pair("Metal3", 395, 5000, 235, 200, 1005), "M3.e", 235),
    ("m4_past", pair("Metal4", 395, 5000, 235, 200, 1005), "M4.e", 235),
    ("m5_past", pair("Metal5", 395, 5000, 235, 200, 1005), "M5.e", 235),
    ("m1_wide_inside", pair("Metal1", 10005, 10005, 600, 200, 10005), "M1.f", None),
    ("m1_wide_past", pair("Metal1", 10005, 10005, 595, 200, 10005), "M1.f", 595),
    ("m3_wide_inside", pair("Metal3", 10005, 10005, 600, 200, 10005), "M3.f", None),
    ("m3_wide_past", pair("Metal3", 10005, 10005, 595, 200, 10005), "M3.f", 595),
    ("tm2_inside", pair("TopMetal2", 5005, 60000, 5000, 2000, 50005), "TM2.bR", None),
    ("tm2_past", pair("TopMetal2", 5005, 60000, 4995, 2000, 50005), "TM2.bR", 4995),
])
def test_wide_line_space_at_its_limit(tmp_path, label, shapes, rule, space):
    report = judged(drawn(tmp_path / f"wl_{label}.gds", shapes))
    assert report.ok == (space is None)
    if space:
        assert len(report.faults) == 1 and report.faults[0].startswith(
            f"{rule}: space {space / 1000:g} um")
    elif rule:
        assert report.worst_space.name == rule and report.worst_space.space >= \
            report.worst_space.limit
    else:
        assert report.worst_space is None


@pytest.mark.parametrize("side", ["left", "right"])
def test_a_narrow_line_beside_a_wide_one_takes_the_wide_rule(tmp_path, side):
    narrow = (-215 - 160, -215) if side == "left" else (305 + 215, 305 + 215 + 160)
    report = judged(drawn(tmp_path / f"wl_{side}.gds",
                          [("Metal1", 0, 0, 305, 5000), ("Metal1", narrow[0], 1000,
                                                         narrow[1], 3000)]))
    assert not report.ok and report.faults[0].startswith("M1.e: space 0.215 um")


def test_two_narrow_lines_have_no_wide_rule(tmp_path):
    report = judged(drawn(tmp_path / "wl_narrow.gds",
                          [("Metal1", 0, 0, 160, 5000), ("Metal1", 375, 0, 535, 5000)]))
    assert report.ok and "no wide line" in report.figures


def test_a_notch_beside_the_wide_part_counts(tmp_path):
    # A U: the wide bar, a narrow arm 0.215 um away, joined below.
    report = judged(drawn(tmp_path / "wl_notch.gds",
                          [("Metal1", 0, 0, 305, 5000), ("Metal1", 520, 0, 680, 3000),
                           ("Metal1", 0, -300, 680, 0)]))
    assert not report.ok and report.faults[0].startswith("M1.e: space 0.215 um")


def test_a_stub_joined_to_a_wide_line_is_no_space(tmp_path):
    report = judged(drawn(tmp_path / "wl_stub.gds",
                          [("Metal1", 0, 0, 305, 5000), ("Metal1", 305, 2000, 3000, 2160)]))
    assert report.ok and "no space beside them" in report.figures


# Bands: a 0.4 um Metal2 line at x 0 to 400 and a neighbour whose left edge steps.
def stepped(left, right, pieces, layer="Metal2", y=0):
    """A line from x `left` (its left edge moved by each piece's space) to `right`:
    pieces are (space from x 400, length) from `y` upwards."""
    shapes = []
    for space, length in pieces:
        shapes.append((layer, left + space, y, right, y + length))
        y += length
    return shapes


WIDE = [("Metal2", 0, 0, 400, 2000)]
NARROW = [("Metal2", 100, 0, 400, 2000)]


@pytest.mark.parametrize("label, shapes", [
    ("jog_beside_wide", WIDE + stepped(400, 1035, [(235, 1000), (230, 1000)])),
    ("jog_beside_wide_swapped", WIDE + stepped(400, 1035, [(230, 1000), (235, 1000)])),
    ("jog_beside_narrow", NARROW + stepped(400, 1035, [(235, 1000), (230, 1000)])),
    ("step_of_a_narrow_line", WIDE + stepped(400, 935, [(235, 1000), (230, 1000)])),
])
def test_a_jog_does_not_split_a_narrow_band(tmp_path, label, shapes):
    # Each piece is 1 um long and passes alone; the band runs 2 um at 0.23 to 0.235 um.
    report = judged(drawn(tmp_path / f"band_{label}.gds", shapes))
    worst = report.worst_space
    assert not report.ok and len(report.faults) == 1
    assert report.faults[0].startswith("M2.e: space 0.23 um beside a Metal2 line wider than "
                                       "0.39 um over a run of 2 um, above 1 um")
    assert (worst.space, worst.run) == (230, 2000)


@pytest.mark.parametrize("label, pieces, space, run", [
    ("at_the_space", [(240, 1000), (245, 1000)], None, None),
    ("run_inside", [(235, 500), (230, 500), (240, 1000)], None, None),
    ("run_past", [(235, 505), (230, 500), (240, 995)], 230, 1005),
    ("run_past_swapped", [(230, 505), (235, 500), (240, 995)], 230, 1005),
])
def test_a_jogged_band_at_its_limits(tmp_path, label, pieces, space, run):
    # A band counts only its gaps narrower than 0.24 um, and passes up to a 1 um run.
    report = judged(drawn(tmp_path / f"band_{label}.gds",
                          WIDE + stepped(400, 1035, pieces)))
    assert report.ok == (space is None)
    if space:
        assert (report.worst_space.space, report.worst_space.run) == (space, run)
        assert report.faults[0].startswith(f"M2.e: space {space / 1000:g} um beside a Metal2 "
                                           f"line wider than 0.39 um over a run of 1.005 um")


@pytest.mark.parametrize("order", [(230, 225), (225, 230)])
def test_the_least_of_two_bands_is_reported(tmp_path, order):
    lines = [("Metal2", 0, 0, 400, 5000)]
    lines += stepped(400, 1035, [(order[0] + 5, 1000), (order[0], 1000)])
    lines += stepped(400, 1035, [(order[1] + 5, 1000), (order[1], 1000)], y=3000)
    report = judged(drawn(tmp_path / f"band_two_{order[0]}.gds", lines))
    worst = report.worst_space
    assert not report.ok and (worst.space, worst.run) == (225, 2000)
    assert worst.where[1] == (1500 if order[0] == 225 else 4500)


def test_kit_deck_misses_two_wide_metal2_lines_the_script_catches(tmp_path):
    """The kit's DRC deck passes two 0.4 um Metal2 lines 0.23 um apart over 2 um (each
    line's own wide copy shields the pair); the script fails them on M2.e."""
    report = judged(drawn(tmp_path / "kit_miss_m2.gds",
                          [("Metal2", 0, 0, 400, 2000), ("Metal2", 630, 0, 1030, 2000)]))
    assert report.faults == ["M2.e: space 0.23 um beside a Metal2 line wider than 0.39 um "
                             "over a run of 2 um, above 1 um, at (0.515, 1) um; needs 0.24 um"]


def test_kit_deck_misses_two_wide_metal1_lines_the_script_catches(tmp_path):
    """The kit's DRC deck passes two 0.5 um Metal1 lines 0.2 um apart over 2 um; the
    script fails them on M1.e."""
    report = judged(drawn(tmp_path / "kit_miss_m1.gds",
                          [("Metal1", 0, 0, 500, 2000), ("Metal1", 700, 0, 1200, 2000)]))
    assert report.faults == ["M1.e: space 0.2 um beside a Metal1 line wider than 0.3 um "
                             "over a run of 2 um, above 1 um, at (0.6, 1) um; needs 0.22 um"]


@pytest.mark.parametrize("lengths", [(800, 600), (600, 800)])
def test_a_band_run_is_its_longest_way(lengths):
    # Edges facing two ways; the upward edge drawn twice over counts once.
    up = [kdb.Edge(0, 0, 0, lengths[0]), kdb.Edge(0, 100, 0, lengths[0] // 2)]
    across = [kdb.Edge(0, 0, lengths[1], 0)]
    run = rules.run_of(kdb.Edges(up + across))
    print("run", run, "of", lengths)
    assert run == max(lengths)


# Implants: one Activ box under each mix, inside and outside NWell.
@pytest.mark.parametrize("label, implants, nwell, reading", [
    ("bare", (), False, "nplus"),
    ("psd", ("pSD",), False, "substrate_tie"),
    ("nsd", ("nSD",), False, "nplus"),
    ("psd_nsd", ("pSD", "nSD"), False, "nplus"),
    ("well_bare", (), True, "nwell_tie"),
    ("well_nsd", ("nSD",), True, "nwell_tie"),
    ("well_psd", ("pSD",), True, None),
    ("well_psd_nsd", ("pSD", "nSD"), True, None),
])
def test_each_implant_mix_reads_as_one_diffusion(tmp_path, label, implants, nwell, reading):
    shapes = [("Activ", 0, 0, 1000, 1000)] + [(name, -100, -100, 1100, 1100)
                                              for name in implants]
    if nwell:
        shapes.append(("NWell", -500, -500, 1500, 1500))
    layout = kdb.Layout()
    layout.read(str(drawn(tmp_path / f"mix_{label}.gds", shapes)))
    found = layers.diffusions(layout, layout.top_cell())
    areas = {name: getattr(found, name).area() for name in
             ("substrate_tie", "nplus", "nwell_tie")}
    print(label, areas)
    assert areas == {name: 1000000 if name == reading else 0 for name in areas}


def ring(nsd):
    """A closed substrate ring 0.5 um wide around a 5 um hole, with a contact in each
    corner, and nSD drawn over its pSD when asked."""
    shapes = [("Activ", 0, 0, 6000, 500), ("Activ", 0, 5500, 6000, 6000),
              ("Activ", 0, 500, 500, 5500), ("Activ", 5500, 500, 6000, 5500)]
    shapes += [("Cont", x, y, x + 160, y + 160) for x in (170, 5670) for y in (170, 5670)]
    implants = ("pSD", "nSD") if nsd else ("pSD",)
    return shapes + [(name, -100, -100, 6100, 6100) for name in implants]


@pytest.mark.parametrize("nsd", [False, True])
def test_a_substrate_ring_under_nsd_is_n_plus_and_no_tie(tmp_path, nsd):
    report = judged(drawn(tmp_path / f"lu_ring_{'nsd' if nsd else 'psd'}.gds", ring(nsd)))
    if nsd:
        assert report.lu_b == math.inf and report.faults == [
            "LU.b: N+ Activ outside NWell (from 0, 0 um) and no substrate tie (pSD Activ "
            "with a Cont)"]
    else:
        assert report.ok and report.lu_b is None and "no N+ outside NWell" in report.figures


def garble(path):
    good = drawn(path.with_name("good.gds"), TIE, name=path.stem)
    data = good.read_bytes()
    path.write_bytes(data[:100] + bytes(range(256)) * 4 + data[150:])


def several_tops(path):
    layout = kdb.Layout()
    layout.create_cell("rl_bad")
    layout.create_cell("other")
    layout.write(str(path))


@pytest.mark.parametrize("make, words", [
    (lambda path: None, "no such file"),
    (lambda path: path.write_bytes(b""), "the file is empty"),
    (lambda path: path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 8), "cannot read"),
    (garble, "cannot read"),
    (several_tops, "has 2 top cells"),
])
def test_a_layout_it_cannot_read_fails(tmp_path, make, words):
    path = tmp_path / "rl_bad.gds"
    make(path)
    report = judged(path)
    assert not report.ok and words in report.faults[0] and report.figures == "not measured"


def run_cli(tmp_path, capsys, sweep_text):
    """The CLI on a one-case sweep of mirror_simple; (exit code, printed lines)."""
    (tmp_path / "s.toml").write_text(sweep_text)
    (tmp_path / "pending").write_text("henlay:check:rules a reason\n")
    for case in sweep.load(tmp_path / "s.toml"):
        print("building", case.name)
        build.build_case(case, tmp_path / "build", ("gds",))
    code = rules.main([str(tmp_path / "s.toml"), "--build", str(tmp_path / "build"),
                       "--pending", str(tmp_path / "pending")])
    lines = capsys.readouterr().out.splitlines()
    print(code, *lines, sep="\n")
    return code, lines


def test_cli_passes_a_drawn_mirror(tmp_path, capsys):
    code, lines = run_cli(tmp_path, capsys, '[[case]]\nname = "rl_cli"\ncell = "mirror_simple"\n'
                          'params = { type = "nmos", w = 1.0, l = 0.5, units = 2, ratio = 1 }\n')
    verdict, summary, lu_b, wide = lines[-4:]
    assert code == 0 and verdict.startswith("PASS rl_cli: LU.b worst ")
    assert summary == "rules: 1 passed, 0 failed, 0 listed misses"
    assert lu_b.startswith("rules: worst LU.b distance ") and lu_b.endswith(" in rl_cli")
    assert wide == "rules: worst wide-line space: no wide line in any case"


def test_cli_fails_on_an_unreadable_sweep(tmp_path, capsys):
    (tmp_path / "s.toml").write_text("[[case]\nname = \n")
    code = rules.main([str(tmp_path / "s.toml"), "--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(code, error)
    assert code == 1 and "cannot read the sweep" in error
