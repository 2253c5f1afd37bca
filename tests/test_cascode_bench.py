"""Cascode mirror bench tests."""

import math

import pytest

from henlay import cell as cells
from henlay import ngspice, sweep
from henlay.benches import cascode, mirror_cascode, mirror_regcascode
from henlay.views import spice

VIN_V = 0.4                 # stand-in reference voltage from the nearer rail
KNEE_V = 0.3                # stand-in output knee from the nearer rail
ROUT_OHM = 20e6


def case_of(cell, key, **params):
    return sweep.Case(f"{cell}_{key}", cell, params, source="t")


def nmos_standin(name, ports, error, current, reference):
    """IN at VIN_V; OUT sinks I0 (1 + error), on a ramp below its knee, plus the r_out
    slope measured from V(IN)."""
    extra = " ".join(port for port in ports if port not in ("IN", "OUT", "VSS"))
    return f""".subckt {name} IN OUT {extra} VSS
Rin IN VSS {VIN_V / (reference * 1e-6):.9g}
Bout OUT VSS I={current * (1 + error):.9g}e-6*min(V(OUT)/{KNEE_V},1)+(V(OUT)-V(IN))/{ROUT_OHM:g}
.ends {name}"""


def pmos_standin(name, ports, error, current, reference):
    extra = " ".join(port for port in ports if port not in ("IN", "OUT", "VDD", "VSS"))
    return f""".subckt {name} IN OUT {extra} VDD VSS
Rin VDD IN {VIN_V / (reference * 1e-6):.9g}
Bout VDD OUT I={current * (1 + error):.9g}e-6*min((V(VDD)-V(OUT))/{KNEE_V},1)+(V(IN)-V(OUT))/{ROUT_OHM:g}
.ends {name}"""


def expected_compliance(current, error):
    """The hand solution: 99 % of the mid-swing current on the knee's ramp, from the rail."""
    vdd = 1.2
    middle = (VIN_V + vdd) / 2
    at_mid = current * 1e-6 * (1 + error) + (middle - VIN_V) / ROUT_OHM
    # On the ramp, I(v) = I0 v / K + (v - VIN) / R: solve I(v) = 0.99 I(mid).
    slope = current * 1e-6 * (1 + error) / KNEE_V + 1 / ROUT_OHM
    return (0.99 * at_mid + VIN_V / ROUT_OHM) / slope


@pytest.mark.parametrize("cell, values", [
    ("mirror_cascode", dict(form="low_voltage")),
    ("mirror_cascode", dict(form="stacked")),
])
def test_deck_measures_known_stand_ins(tmp_path, cell, values):
    kind = cells.get(cell)
    cases, models, errors = [], [], {}
    for kind_name, error in (("nmos", 0.004), ("nmos", -0.003), ("pmos", 0.002), ("pmos", -0.001)):
        key = f"{kind_name[0]}_{'plus' if error > 0 else 'minus'}"
        case = case_of(cell, key, type=kind_name, units=1, ratio=2, **values)
        params = kind.from_dict(dict(case.params))
        ports = [port.name for port in kind.ports(params)]
        current = cascode.iref_ua(params)
        build = nmos_standin if kind_name == "nmos" else pmos_standin
        models.append(build(case.name, ports, error, current * params.ratio, current))
        cases.append(case)
        errors[key] = (error, current * params.ratio)
    standins = "\n".join(models) + "\n.param vdd=1.2\n.control"
    body = cascode.deck(cell, cases).replace(".control", standins, 1)
    names = [f"{key}_{figure}" for key in errors for figure in ("ratio_err_pct", "rout_mohm")]
    print(f"running the {cell} deck on {len(cases)} stand-ins")
    found = ngspice.run(body, tmp_path / "deck", names)
    for case in cases:
        key = case.name.removeprefix(f"{cell}_")
        params = kind.from_dict(dict(case.params))
        body = cascode.compliance_deck(cell, case, params).replace(".control", standins, 1)
        found[f"{key}_compliance_v"] = ngspice.run(body, tmp_path / key,
                                                   ["compliance_v"])["compliance_v"]
    for key, (error, current) in errors.items():
        ratio, rout, compliance = (found[f"{key}_{figure}"][0]
                                   for figure in ("ratio_err_pct", "rout_mohm", "compliance_v"))
        hand = expected_compliance(current, error)
        print(f"{key}: ratio {ratio:.4f} % (built in {100 * error:g}), r_out {rout:.3f} MOhm, "
              f"compliance {compliance:.4f} V (hand {hand:.4f})")
        assert ratio == pytest.approx(100 * error, abs=1e-4)
        assert rout == pytest.approx(ROUT_OHM / 1e6, rel=1e-3)
        # The sweep steps by 6 mV and the crossing is interpolated between steps.
        assert compliance == pytest.approx(hand, abs=0.002)


def second_order(name, zeta, current):
    """IN at VIN_V; the output current follows V(IN) through a second-order low-pass of
    20 MHz and damping zeta, scaled to the reference current."""
    inductance = 1e-3
    capacitance = 1 / ((2 * math.pi * 20e6) ** 2 * inductance)
    resistance = 2 * zeta * math.sqrt(inductance / capacitance)
    gain = current * 1e-6 / VIN_V
    return f""".subckt {name} IN OUT IBIAS VSS
Rin IN VSS {VIN_V / (current * 1e-6):.9g}
Rb IBIAS VSS 1e6
E1 a VSS IN VSS 1
R1 a b {resistance:.9g}
L1 b c {inductance:g}
C1 c VSS {capacitance:.9g}
Gout OUT VSS c VSS {gain:.9g}
.ends {name}"""


def test_step_deck_reads_a_known_overshoot(tmp_path):
    cell = "mirror_regcascode"
    dampings = {"n_ringing": 0.3, "n_damped": 1.0}
    cases = [case_of(cell, key, type="nmos", units=2, ratio=1) for key in dampings]
    for case, (key, zeta) in zip(cases, dampings.items()):
        params = cascode.params_of(cell, case)
        model = second_order(case.name, zeta, cascode.iref_ua(params))
        body = cascode.step_deck(cell, case, params).replace(
            ".control", model + "\n.param vdd=1.2\n.control", 1)
        value = ngspice.run(body, tmp_path / key, ["overshoot_pct"])["overshoot_pct"][0]
        hand = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta)) if zeta < 1 else 0
        print(f"{key}: overshoot {value:.2f} %, second-order hand figure {hand:.2f} %")
        assert value == pytest.approx(hand, abs=1.5)


@pytest.mark.parametrize("cell, key", [("mirror_cascode", "n_lv_typical"),
                                       ("mirror_regcascode", "n_typical")])
def test_rout_against_a_hand_calculation(tmp_path, cell, key):
    case = next(item for item in sweep.load_all(sweep.sweep_files())
                if item.name == f"{cell}_{key}")
    kind = cells.get(cell)
    params = kind.from_dict(dict(case.params))
    found = [(case, params)]
    biases = cascode.tuned_biases(cell, found)
    hand = cascode.operating(cell, found, biases)[case.name]
    regulated = cascode.form(params) == "regulated"
    estimate = cascode.rout_hand_mohm(hand, regulated)
    ports = [port.name for port in kind.ports(params)]
    model = spice.subckt(case.name, ports, kind.schematic(params))
    deck = cascode.deck(cell, [case], biases).replace(
        ".control", f".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n{model}.control", 1)
    rout = ngspice.run(deck, tmp_path, [f"{key}_rout_mohm"])[f"{key}_rout_mohm"][0]
    print(f"{case.name}: r_out {rout:.4g} MOhm from the bench, {estimate:.4g} MOhm by hand "
          f"(gm {hand['gm_c'] * 1e6:.3g} uS, gds {hand['gds_c'] * 1e6:.3g} and "
          f"{hand['gds_m'] * 1e6:.3g} uS)")
    assert 0.75 < rout / estimate < 1.33


def test_the_amplifier_bias_holds_the_mirror_drain_at_v_in():
    cell = "mirror_regcascode"
    case = case_of(cell, "n_tuned", type="nmos", w=1.0, l=0.5, units=2, ratio=1)
    found = [(case, cascode.params_of(cell, case))]
    biases = cascode.tuned_biases(cell, found)
    figures = cascode.operating(cell, found, biases)[case.name]
    print(f"bias {biases[case.name]:.4g} uA, V(IN) {figures['vin']:.4f} V, "
          f"V(NO) {figures['vno']:.4f} V")
    assert abs(figures["vno"] - figures["vin"]) <= cascode.BIAS_TOLERANCE_V


def test_config_names_files_and_limits():
    cell = "mirror_regcascode"
    case = case_of(cell, "n_typical", type="nmos", w=1.0, l=0.5, units=2, ratio=1)
    benches, rows, decks = mirror_regcascode.config([case])
    assert [bench["name"] for bench in benches] == [cell, "mrc_comp_n_typical",
                                                    "mrc_step_n_typical", "mrc_mismatch_n_typical"]
    assert sorted(decks) == [f"{cell}.sp", f"{cell}_comp_n_typical.sp",
                             f"{cell}_mismatch_n_typical.sp", f"{cell}_step_n_typical.sp"]
    by_name = {row["name"]: row for row in rows}
    assert by_name["mrc_n_typical_ratio"]["max"] == cascode.RATIO_ERROR_PCT
    # 100 x the simple mirror's 1 V / 16 uA.
    assert by_name["mrc_n_typical_rout"]["min"] == pytest.approx(6.25)
    assert by_name["mrc_n_typical_overshoot"]["max"] == cascode.OVERSHOOT_PCT
    assert by_name["mrc_n_typical_ratio_sigma"]["samples"] == 40


def test_no_case_and_a_case_of_another_cell_fail():
    for module in (mirror_cascode, mirror_regcascode):
        with pytest.raises(ValueError, match=f"no {module.CELL} case"):
            module.config([])
    case = case_of("mirror_simple", "n", type="nmos")
    with pytest.raises(ValueError, match="not mirror_cascode"):
        mirror_cascode.config([case])


@pytest.mark.parametrize("params, match", [
    (dict(type="nmos", form="folded"), "form = 'folded'"),
    (dict(type="nmos", cascode_l=0.12), "cascode_l = 0.12"),
    (dict(type="nmos", units=1, ratio=3), "no mirror-symmetric row"),
])
def test_a_garbled_case_fails(params, match):
    with pytest.raises(ValueError, match=match):
        mirror_cascode.config([case_of("mirror_cascode", "bad", **params)])
