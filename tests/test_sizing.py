"""rr_opamp sizing tests."""

import contextlib
import io
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from blocks.rr_opamp import sizing
from blocks.rr_opamp.gmid import tables

ROOT = Path(__file__).resolve().parents[1]
# A quick set of points: the MOS extremes with the wcs HBT corner, both supplies, and the
# 3x mirrors' VDD sweep cut to 0 V to 0.14 V. The full set runs in the test of the
# committed output below and in make sizing.
QUICK = dict(corners=(("ss", "wcs"), ("ff", "wcs")), supplies=(1.14, 1.26), vdd_steps=8)

# Each requirement's limit and sense, written from the specification's table and the
# review table (DR-1, DR-7, DR-17 to DR-23, DR-25, SR-1), not read from sizing.py.
REQUIREMENTS = {
    "mid-supply inside the window": (50.0, "min"),
    "nmos switch share at mid-supply": (5.0, "max"),
    "pmos switch share at mid-supply": (5.0, "max"),
    "nmos tail stays saturated when its switch takes it": (0.0, "min"),
    "pmos tail stays saturated when its switch takes it": (0.0, "min"),
    "3x-mirror loop gain with the interlock": (1.0, "max"),
    "switch references start after the rail pairs": (50.0, "min"),
    "enable sinks saturated under their npns": (0.0, "min"),
    "GBW at mid-supply": (10.75, "min"),
    "p2 over the largest GBW": (2.5, "min"),
    "loop UGF estimate": (10.0, "min"),
    "loop phase margin estimate": (55.0, "min"),
    "Rz gm_out,n (zero in the left half plane)": (1.0, "min"),
    "Rz gm_out,p (zero in the left half plane)": (1.0, "min"),
    "floating current (least branch current)": (1.5, "min"),
    "bottom sinks saturated under the npn": (0.0, "min"),
    "NMOS-gate node's window width": (100.0, "min"),
    "class-AB loop gain": (20.0, "min"),
    "class-AB loop phase margin": (60.0, "min"),
    "supply current with 15 % margin": (220.0, "max"),
    "offset 3 sigma (mid)": (4.9, "max"),
    "offset 3 sigma (0.05 V)": (4.9, "max"),
    "offset 3 sigma (1.15 V)": (4.9, "max"),
}
for crest in ("quiescent", "crest 0.17 V", "crest 0.97 V"):
    REQUIREMENTS[f"npn collector resistance over need ({crest})"] = (50.0, "min")
    REQUIREMENTS[f"NMOS-gate node above the npn's Vbc bound ({crest})"] = (0.0, "min")
    REQUIREMENTS[f"NMOS-gate node under the class-AB element's bound ({crest})"] = (0.0, "min")
    REQUIREMENTS[f"class-AB loop balanced inside the feeds' range ({crest})"] = (1.0, "min")
    for device in ("MVNS", "MVPS", "MIH", "MSNA", "MSNB", "MSN", "MSP1", "MSP3", "MSPA", "MCT",
                   "MCR", "MCD", "class-AB pair"):
        REQUIREMENTS[f"headroom of {device} ({crest})"] = (50.0, "min")


def quiet(function, *args, **kwargs):
    with contextlib.redirect_stdout(io.StringIO()):
        return function(*args, **kwargs)


@pytest.fixture(scope="module")
def design():
    print("sizing the design at the quick set of points")
    return quiet(sizing.sections, sizing.Sizes(), **QUICK)


# Checks and the worst pick

@pytest.mark.parametrize("sense, inside, past", [("min", 50.001, 49.999),
                                                 ("max", 4.899, 4.901)])
def test_check_just_inside_and_just_past(sense, inside, past):
    limit = 50.0 if sense == "min" else 4.9
    good = sizing.Check("figure", "tt, 1.14 V", inside, limit, sense, "mV")
    bad = sizing.Check("figure", "tt, 1.14 V", past, limit, sense, "mV")
    print(good.line())
    print(bad.line())
    assert good.ok and good.line().startswith("PASS")
    assert not bad.ok and bad.line().startswith("FAIL")
    assert sizing.Check("figure", "tt", limit, limit, sense).ok


def test_worst_in_both_orders():
    low = sizing.Check("share", "ss_wcs, 1.14 V", 3.0, 5.0, "max", "%")
    high = sizing.Check("share", "tt, 1.14 V", 1.0, 5.0, "max", "%")
    assert sizing.worst([low, high]) is low
    assert sizing.worst([high, low]) is low
    near = sizing.Check("window", "ss_wcs, 1.14 V", 60.0, 50.0, "min", "mV")
    far = sizing.Check("window", "tt, 1.14 V", 90.0, 50.0, "min", "mV")
    assert sizing.worst([near, far]) is near
    assert sizing.worst([far, near]) is near
    with pytest.raises(ValueError, match="no check"):
        sizing.worst([])


def test_every_requirement_is_held_at_its_limit_and_sense(design):
    names = {check.name for check in design.checks}
    print(f"{len(design.checks)} checks of {len(names)} requirements")
    assert names == set(REQUIREMENTS)
    for name, (limit, sense) in REQUIREMENTS.items():
        held = [check for check in design.checks if check.name == name]
        assert {(check.limit, check.sense) for check in held} == {(limit, sense)}, name

        # Move the worst figure just inside and just past the limit
        step = 1e-3 * max(abs(limit), 1.0)
        toward = step if sense == "min" else -step
        assert replace(held[0], figure=limit + toward).ok, name
        assert not replace(held[0], figure=limit - toward).ok, name


def test_the_design_passes_at_the_quick_points(design):
    for check in design.failed:
        print(check.line())
    assert design.failed == []


# Designs past a limit

@pytest.mark.parametrize("case, change, requirement", [
    ("pmos switch reference too low", dict(rswitch_p=(1.0, 10.0, 40)),
     "pmos switch share at mid-supply at ss_wcs, 1.14 V"),
    ("Miller capacitance halved", dict(miller=(10.0, 10.0, 2)), "p2 over the largest GBW"),
    ("Miller capacitance doubled", dict(miller=(10.0, 10.0, 8)),
     "loop UGF estimate at ss_wcs, 1.14 V, 0.5 VDD"),
    ("Miller capacitance a quarter", dict(miller=(10.0, 10.0, 1)),
     "loop phase margin estimate"),
    ("nmos pair a quarter as wide", dict(input_n=(5.0, 1.0, 1)), "offset 3 sigma (1.15 V)"),
    ("output current too high for the class-AB pair", dict(ih=1.6),
     "headroom of class-AB pair (crest 0.97 V) at ss_wcs, 1.14 V"),
    ("output current raised past the budget", dict(ih=1.6),
     "supply current with 15 % margin at ss_wcs, 1.26 V"),
    ("class-AB loop too fast", dict(loop_tail=1.0), "class-AB loop phase margin"),
])
def test_a_design_past_a_limit_fails_naming_it(case, change, requirement):
    report = quiet(sizing.sections, sizing.Sizes(**change), **QUICK)
    lines = [check.line() for check in report.failed]
    print(f"{case}: {len(lines)} failed")
    for line in lines[:4]:
        print(f"  {line}")
    named = [line for line in lines if requirement in line]
    assert named, f"{case}: nothing failed under {requirement!r}"
    assert re.search(r"at (ss|ff)_wcs, 1\.(14|26) V(, 0\.[0-9]+ VDD)?: -?[0-9.e+-]+ ", named[0])


def test_main_fails_on_a_failed_requirement(tmp_path, monkeypatch, capsys):
    report = sizing.Report()
    report.hold(sizing.Check("GBW at mid-supply", "tt, 1.14 V", 9.0, 10.75, "min", "MHz"))
    monkeypatch.setattr(sizing, "sections", lambda *args, **kwargs: report)
    assert sizing.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "FAIL GBW at mid-supply at tt, 1.14 V: 9 MHz >= 10.75 MHz" in captured.err
    assert "0 of 1 checks passed" in captured.out


# Missing and garbled tables

def copied_tables(tmp_path):
    folder = tmp_path / "gmid"
    folder.mkdir()
    for path in tables.FOLDER.glob("*.txt"):
        shutil.copy(path, folder / path.name)
    return folder


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    folder = copied_tables(tmp_path)
    (folder / "npn13G2_wcs.txt").unlink()
    assert sizing.main(["--out", str(tmp_path / "out"), "--tables", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "npn13G2_wcs.txt: no such table" in error
    assert not (tmp_path / "out" / "sizes.toml").exists()


def test_main_fails_on_a_garbled_table(tmp_path, capsys):
    folder = copied_tables(tmp_path)
    path = folder / "sg13_lv_pmos_ss.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(" ", " ?", 1)
    path.write_text("\n".join(lines) + "\n")
    assert sizing.main(["--out", str(tmp_path / "out"), "--tables", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "sg13_lv_pmos_ss.txt:201: unparsed" in error


# Equations against hand figures

def test_rppd_and_cmim_hand_figures():
    # Take 260 Ohm/sq, 0.006 um of width gain and 35 Ohm um a head (rppd), and 1.5 fF/um2
    # with 0.040 fF/um of edge (cmim), from the process specification.
    hand = 3 * (260 * 8 / (1 + 0.006) + 2 * 35 / 1)
    assert sizing.rppd_ohm((1.0, 8.0, 3)) == pytest.approx(hand, rel=1e-9)
    assert sizing.rppd_ohm((1.0, 8.0, 3)) == pytest.approx(6412.78, abs=0.01)
    assert sizing.miller_ff(sizing.Sizes()) == pytest.approx(4 * (150 + 1.6), rel=1e-12)


def test_collector_need_by_hand():
    figures = {"gm_n_mid": 50.0, "gm_p_mid": 50.0, "gm_out": 1e-3}
    # 65 dB is 1778.28; over 100 uS x 1 mS x 10 kOhm
    assert sizing.collector_need(sizing.Sizes(), figures) == pytest.approx(1778.28e3, rel=1e-5)


def test_reference_against_the_weak_inversion_law():
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", 1.2)
    current = sizing.reference(s, d)

    # Take Delta Vgs = ln(K) / (gm/Id) at the geometric mean of the two densities
    density = current / s.bias_w_n / math.sqrt(s.bias_k)
    gm_id = d.n.at(s.bias_l_n, 0.3, id_w=density).gm_id
    hand = math.log(s.bias_k) / gm_id / sizing.rppd_ohm(s.rbias) * 1e6
    print(f"reference: sizing {current:.3f} uA, hand ln(K) / (gm/Id R) {hand:.3f} uA")
    assert current == pytest.approx(hand, rel=0.15)


def test_tail_share_adds_to_the_tail():
    s = sizing.Sizes()
    d = sizing.Devices("ss", "wcs", 1.14)
    k = sizing.scale(s, d)
    tail = s.ib * k
    vref_n, vref_p = sizing.references(s, d, k)
    source, switch = sizing.tail_share(d, "p", tail, s.width_p, s.input_p[1], s.switch_p[0],
                                       s.switch_p[1], 0.57, vref_p)
    pair = 2 * d.current("p", source - 0.57, s.width_p, s.input_p[1], 0.6, 1.14 - source)
    print(f"pmos tail {tail:.3f} uA: pair {pair:.3f} + switch {switch:.4f} uA, "
          f"source {source:.3f} V")
    assert pair + switch == pytest.approx(tail, rel=1e-6)
    assert 0 < switch < 0.05 * tail


def test_the_interlock_lowers_the_loop_gain():
    s = sizing.Sizes()
    d = sizing.Devices("fs", "wcs", 1.14)
    k = sizing.scale(s, d)
    with_interlock = sizing.interlock_gain(s, d, k, 0.8)
    without = sizing.interlock_gain(replace(s, interlock_p=1e-6), d, k, 0.8)
    print(f"9 a_n a_p at 0.8 V: {with_interlock[2]:.4g} with the interlock, "
          f"{without[2]:.4g} without")
    assert with_interlock[2] == pytest.approx(9 * with_interlock[0] * with_interlock[1])
    assert with_interlock[0] == pytest.approx(without[0])
    assert with_interlock[2] < without[2]


def test_the_references_are_held_below_their_enable():
    s = sizing.Sizes()
    d = sizing.Devices("ss", "wcs", 1.14)
    k = sizing.scale(s, d)
    hold = sizing.hold_supplies(s, d, k)

    # Take a supply just under the enable npn's Vbe: the base rides on VDD, so no sink
    # current flows and both references sit at their off rails
    low = sizing.Devices("ss", "wcs", round(hold["vbe"] - 0.01, 3))
    vref_n, vref_p = sizing.references(s, low, k)
    print(f"references at {low.vdd} V: {vref_n:.3f} V and {vref_p:.3f} V; they start at "
          f"{hold['references']:.3f} V")
    assert vref_n == 0.0 and vref_p == low.vdd
    vref_n, vref_p = sizing.references(s, d, k)
    assert 0.2 < vref_n < vref_p < d.vdd - 0.2


def test_hold_supplies_by_hand():
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", 1.14)
    k = sizing.scale(s, d)
    hold = sizing.hold_supplies(s, d, k)

    # Take four times the npn's Vbe less U_T ln 4 for an enable npn four times as large
    wider = sizing.hold_supplies(replace(s, enable_nx=4), d, k)
    step = hold["references"] - wider["references"]
    hand = sizing.THERMAL_V * math.log(4)
    print(f"references start at {hold['references']:.3f} V (Nx 1) and "
          f"{wider['references']:.3f} V (Nx 4): {1000 * step:.1f} mV, hand {1000 * hand:.1f} mV")
    assert step == pytest.approx(hand, abs=0.006)

    # Take the pair's start as (Vgs + knee) / 0.9 from the tables' own figures
    tail = s.ib * k
    gate = d.vgs("n", tail / 2, s.width_n, s.input_n[1], 0.6)
    knee = sizing.saturation_vds(d, "n", tail, s.unit_n * s.ib, s.bias_l_n)
    assert hold["nmos pair"] == pytest.approx((gate + knee) / 0.9, rel=1e-9)
    assert 0.03 < knee < 0.15


def test_compensation_lines_by_hand():
    s = sizing.Sizes()
    report = quiet(sizing.sections, s, corners=(("tt", "typ"),), supplies=(1.14,), vdd_steps=2)
    d = sizing.Devices("tt", "typ", 1.14)
    f = sizing.corner_figures(s, d)
    cc = 2 * 4 * 151.6e-15
    gbw = (f["gm_n_mid"] + f["gm_p_mid"]) * 1e-6 / (2 * math.pi * cc) / 1e6
    p2 = f["gm_out"] / (2 * math.pi * (5e-12 + f["c1"] + f["c1"] * 5e-12 / cc)) / 1e6
    line = next(line for line in report.lines if line.startswith("  tt, 1.14 V: GBW"))
    print(line)
    found = re.search(r"GBW [0-9.]+ / ([0-9.]+) / [0-9.]+ MHz .* p2 ([0-9.]+) MHz", line)
    assert float(found.group(1)) == pytest.approx(gbw, abs=0.051)
    assert float(found.group(2)) == pytest.approx(p2, abs=0.051)


def test_small_signal_between_the_tabled_drains_by_hand():
    d = sizing.Devices("tt", "typ", 1.2)
    table = d.table("p")
    gate = d.vgs("p", 11.0, 3.0, 1.0, 0.2)

    # Take gds as the chord of Id/W from 0.1 V to 0.3 V, gm as the slope along Vgs
    chord = 3.0 * (table.at(1.0, 0.3, vgs=gate).id_w - table.at(1.0, 0.1, vgs=gate).id_w) / 0.2
    gm, gds = d.small_signal("p", 11.0, 3.0, 1.0, 0.2)
    print(f"gm {gm:.2f} uS, gds {gds:.3f} uS (chord {chord:.3f} uS)")
    assert gds == pytest.approx(chord, rel=1e-6)
    tabled = d.point("p", 11.0, 3.0, 1.0, 0.3)
    gm_tabled, _ = d.small_signal("p", 11.0, 3.0, 1.0, 0.3)
    assert gm_tabled == pytest.approx(tabled.gm_id * 11.0, rel=0.05)
    assert 0 < gds < gm


def test_loop_estimate_by_hand_at_mid_supply():
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", 1.14)
    f = sizing.corner_figures(s, d)
    loop = sizing.loop_estimate(s, d, f, 0.5)

    # Take GBW = (gm_n a_top + gm_p a_bottom) / (2 pi Cc (1 + 1 / A2))
    cc = 2 * sizing.miller_ff(s) * 1e-15
    signal = f["gm_n_mid"] * loop["share_top"] + f["gm_p_mid"] * loop["share_bottom"]
    gbw = signal * 1e-6 / (2 * math.pi * cc * (1 + 1 / loop["gain_2"])) / 1e6
    print(f"GBW {loop['gbw']:.3f} MHz (hand {gbw:.3f}), UGF {loop['ugf_poles']:.3f} MHz, "
          f"PM {loop['pm_poles']:.2f} deg")
    assert loop["gbw"] == pytest.approx(gbw, rel=1e-9)
    assert 0.5 < loop["share_top"] < 1 and 0.5 < loop["share_bottom"] < 1

    # Take the UGF below the GBW and the phase margin from the same poles: with the
    # first stage's paths left out they bound the estimate from above
    plain = 180 - 90 - math.degrees(math.atan(loop["ugf_poles"] / loop["p2"])) \
        + math.degrees(math.atan(loop["ugf_poles"] / loop["zero"])) \
        - math.degrees(math.atan(loop["ugf_poles"] / loop["pole_rz"]))
    assert loop["ugf_poles"] < loop["gbw"]
    assert loop["pm_poles"] < plain < loop["pm_poles"] + 10


def test_network_by_hand():
    # Take a transconductor of 1 mS, its current gm v(INN) drawn out of a node of 10 kOhm
    # and 1 pF: the gain is -gm R / (1 + j w R C), -10 at dc and -10 / (1 + j) at
    # 1 / (2 pi R C)
    corner = 1 / (2 * math.pi * 1e4 * 1e-12)
    for frequency, expected in ((0.0, -10.0), (corner, -10 / (1 + 1j))):
        network = sizing.Network(["inn", "out"], 2 * math.pi * frequency)
        network.transconductance("out", "0", "inn", "0", 1e-3)
        network.admittance("out", "0", 1e-4)
        network.capacitor("out", "0", 1e-12)
        found = network.solve("inn")["out"]
        print(f"{frequency / 1e6:.2f} MHz: {found:.4f} (hand {expected:.4f})")
        assert found == pytest.approx(expected, rel=1e-9)

    # Take a mos element the same way: its channel current leaves the drain node
    element = {"gm": 1e-3, "gds": 0.0, "gmb": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0,
               "cdb": 0.0, "csb": 0.0}
    network = sizing.Network(["inn", "out"], 1.0)
    sizing.add_mos(network, element, "out", "inn", "0", "0")
    network.admittance("out", "0", 1e-4)
    assert network.solve("inn")["out"] == pytest.approx(-10.0, rel=1e-9)


def test_nodal_loop_crosses_once_at_the_quick_points():
    s = sizing.Sizes()
    for mos, hbt in QUICK["corners"]:
        d = sizing.Devices(mos, hbt, 1.14)
        f = sizing.corner_figures(s, d)
        for share in (0.15, 0.5, 0.85):
            loop = sizing.loop_nodal(s, d, f, share)
            print(f"{d.where}, {share} VDD: UGF {loop['ugf']:.2f} MHz, PM {loop['pm']:.1f} "
                  f"deg, -135 deg at {loop['turn']:.1f} MHz")
            assert loop["crossings"] == 1
            assert loop["ugf"] < loop["turn"]


def test_offset_and_budget_lines_add_up():
    s = sizing.Sizes()
    report = quiet(sizing.sections, s, corners=(("tt", "typ"),), supplies=(1.14,), vdd_steps=2)
    d = sizing.Devices("tt", "typ", 1.14)
    f = sizing.corner_figures(s, d)

    # Take the nmos pair's term alone at 1.15 V in closed form: A_VT^2 / (W L), gm ratio 1
    avt = sizing.kit_mismatch("nmos")[0] * 1000
    hand = avt ** 2 / (s.width_n * s.input_n[1])
    line = next(line for line in report.lines if line.startswith("  tt, 1.14 V, 1.15 V: 3 sigma"))
    print(line)
    terms = [float(value) for value in re.search(r"\(2 \((.*)\)\)", line).group(1).split(" + ")]
    assert terms[0] == pytest.approx(hand, abs=0.0006)
    total = float(re.search(r"= ([0-9.]+) mV", line).group(1))
    assert total == pytest.approx(3 * math.sqrt(2 * sum(terms)), abs=0.011)

    line = next(line for line in report.lines if "(bias core)" in line)
    print(line)
    parts = [float(value) for value in re.findall(r"([0-9.]+) \(", line)]
    total = float(re.search(r"= ([0-9.]+) uA", line).group(1))
    assert sum(parts) == pytest.approx(total, abs=0.5)
    assert parts[0] == pytest.approx(2 * f["iref"], abs=0.06)


# The committed output

def test_sizing_rewrites_the_committed_sizes_and_schematic(tmp_path):
    print("sizing the design at every corner and supply (about a minute)")
    code = quiet(sizing.main, ["--out", str(tmp_path)])
    assert code == 0
    for name in ("sizes.toml", "rr_opamp.sch"):
        committed = (ROOT / "blocks" / "rr_opamp" / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"{name} is stale: run make sizing"




def test_a_design_outside_the_tables_fails_naming_the_table():
    # Take translinear devices far too narrow for their currents
    narrow = sizing.Sizes(translinear_low=(0.2, 2.0), translinear_high=(0.2, 2.0))
    with pytest.raises(tables.RangeError, match=r"sg13_lv_\w+\.txt: .* outside the table") as error:
        quiet(sizing.sections, narrow, **QUICK)
    print(error.value)
