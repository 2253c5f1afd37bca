"""npn13G2 bench tests."""

import math
import statistics

import pytest

from henlay import cell as cells
from henlay import ngspice, sweep
from henlay.benches import bipolar, npn_mirror, npn_pair
from henlay.views import spice

MONTE_CARLO = 200
SEED = 11


def case_of(cell, key, **params):
    return sweep.Case(f"{cell}_{key}", cell, params, source="t")


def test_hand_figures_in_closed_form():
    area = bipolar.area_sigma()
    print("area sigma", area)
    assert area == pytest.approx(0.1)
    # sqrt(2) x 25.85 mV x 10 % over sqrt(2 devices a side) = 2.585 mV.
    params = cells.get("npn_pair").from_dict(dict(nx=1, units=1))
    assert bipolar.pair_sigma_mv(params) == pytest.approx(2.585, abs=0.001)
    # 10 % x sqrt(1/2 + 1/2) = 10 % for two reference and two output devices.
    params = cells.get("npn_mirror").from_dict(dict(nx=1, units=2, ratio=1))
    assert bipolar.mirror_sigma_pct(params) == pytest.approx(10.0)


# Stand-ins: ideal exponential devices, Vbe near 0.75 V at 20 uA, whose B side has a
# built-in Vbe offset.
PAIR_STANDIN = {
    "shared_emitter": """.subckt {name} CA CB BA BB E VSS
Ga CA E cur='5e-18*exp(V(BA,E)/0.025852)'
Vos BB bbi {vos}
Gb CB E cur='5e-18*exp(V(bbi,E)/0.025852)'
.ends {name}""",
    "shared_base": """.subckt {name} CA CB EA EB B VSS
Ga CA EA cur='5e-18*exp(V(B,EA)/0.025852)'
Vos B bbi {vos}
Gb CB EB cur='5e-18*exp(V(bbi,EB)/0.025852)'
.ends {name}""",
}


@pytest.mark.parametrize("form", ["shared_emitter", "shared_base"])
def test_pair_deck_measures_known_stand_ins(tmp_path, form):
    built_in = {"plus": 0.0012, "minus": -0.0007}
    cases = [case_of("npn_pair", f"{form}_{sign}", nx=1, units=1, form=form)
             for sign in built_in]
    models = "\n".join(PAIR_STANDIN[form].replace("{name}", case.name)
                       .replace("{vos}", f"{built_in[case.name.rsplit('_', 1)[1]]:g}")
                       for case in cases)
    deck = bipolar.pair_deck(cases).replace(".control", models + "\n.param vdd=1.2\n.control", 1)
    names = [f"{form}_{sign}_offset_uv" for sign in built_in]
    found = ngspice.run(deck, tmp_path, names)
    for sign, vos in built_in.items():
        value = found[f"{form}_{sign}_offset_uv"][0]
        print(f"{form} {sign}: {value:.2f} uV, built in {vos * 1e6:g} uV")
        assert value == pytest.approx(vos * 1e6, rel=2e-3)


def test_mirror_deck_measures_a_known_stand_in(tmp_path):
    # The output sinks 2 x I_ref x (1 + 0.3 %) whatever its voltage.
    case = case_of("npn_mirror", "standin", nx=1, units=2, ratio=2)
    params = bipolar.params_of("npn_mirror", case)
    current = npn_mirror_reference(params)
    model = f""".subckt {case.name} IN OUT VSS
Rin IN VSS {0.75 / (current * 1e-6):.9g}
Iout OUT VSS {2 * current * 1.003:.9g}e-6
.ends {case.name}"""
    deck = bipolar.mirror_deck([case]).replace(".control", model + "\n.param vdd=1.2\n.control", 1)
    value = ngspice.run(deck, tmp_path, ["standin_ratio_err_pct"])["standin_ratio_err_pct"][0]
    print(f"ratio error {value:.4f} %, built in 0.3 %")
    assert value == pytest.approx(0.3, abs=1e-4)


def npn_mirror_reference(params):
    from henlay.cells import npn_mirror as cell
    return cell.reference_ua(params)


def test_mirror_base_current_part_against_beta(tmp_path):
    # At equal collector voltages a BJT mirror loses (N + 1) / beta of its output.
    case = next(item for item in sweep.load_all(sweep.sweep_files())
                if item.name == "npn_mirror_r4")
    kind = cells.get("npn_mirror")
    params = kind.from_dict(dict(case.params))
    beta = bipolar.mirror_beta([case], corner="typ")[case.name]
    model = spice.subckt(case.name, [port.name for port in kind.ports(params)],
                         kind.schematic(params))
    deck = bipolar.mirror_deck([case]).replace(
        ".control", f".lib cornerHBT.lib hbt_typ\n.param vdd=1.2\n{model}.control", 1)
    value = ngspice.run(deck, tmp_path, ["r4_ratio_err_pct"])["r4_ratio_err_pct"][0]
    hand = -100 * (params.ratio + 1) / beta
    print(f"ratio error {value:.4f} %, hand -(N + 1) / beta = {hand:.4f} % at beta {beta:.0f}")
    assert value == pytest.approx(hand, rel=0.05)


def monte_carlo(tmp_path, cell, case, deck, figure):
    kind = cells.get(cell)
    params = kind.from_dict(dict(case.params))
    model = spice.subckt(case.name, [port.name for port in kind.ports(params)],
                         kind.schematic(params))
    body = deck.split(".control", 1)[0].splitlines()
    text = "\n".join([f"{case.name} Monte Carlo on the kit's HBT mismatch models",
                      ".lib cornerHBT.lib hbt_typ_mismatch", ".param vdd=1.2", model]
                     + body[1:] + [".control", f"setseed {SEED}", "let run = 0",
                                   f"dowhile run < {MONTE_CARLO}", "  reset", "  op",
                                   f"  let {figure} = {deck.split('let ' + figure + ' = ')[1].splitlines()[0]}",
                                   f"  print {figure}", "  let run = run + 1", "end",
                                   ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, [figure])[figure]
    assert len(values) == MONTE_CARLO and len(set(values)) == MONTE_CARLO
    return statistics.stdev(values)


def test_pair_sigma_against_a_monte_carlo_of_its_own(tmp_path):
    case = next(item for item in sweep.load_all(sweep.sweep_files())
                if item.name == "npn_pair_se_nx1")
    params = bipolar.params_of("npn_pair", case)
    measured = monte_carlo(tmp_path, "npn_pair", case,
                           bipolar.pair_mismatch_deck(case, params), "offset_mv")
    hand = bipolar.pair_sigma_mv(params)
    print(f"sigma {measured:.3f} mV over {MONTE_CARLO} samples, hand {hand:.3f} mV")
    # 200 samples hold a sigma to about 5 %.
    assert 0.8 < measured / hand < 1.25


def test_mirror_sigma_against_a_monte_carlo_of_its_own(tmp_path):
    case = next(item for item in sweep.load_all(sweep.sweep_files())
                if item.name == "npn_mirror_nx1")
    params = bipolar.params_of("npn_mirror", case)
    measured = monte_carlo(tmp_path, "npn_mirror", case,
                           bipolar.mirror_mismatch_deck(case, params), "ratio_err_pct")
    hand = bipolar.mirror_sigma_pct(params)
    print(f"sigma {measured:.3f} % over {MONTE_CARLO} samples, hand {hand:.3f} %")
    assert 0.8 < measured / hand < 1.25


def test_config_names_and_limits():
    case = case_of("npn_pair", "se", nx=1, units=1)
    benches, rows, decks = npn_pair.config([case])
    assert [bench["name"] for bench in benches] == ["np_shared_emitter", "np_mismatch_se"]
    offset, spread = rows
    assert offset["max"] == -offset["min"] == pytest.approx(258.5, abs=0.5)
    assert spread["samples"] == 40 and spread["statistic"] == "sigma"


def test_no_case_and_garbled_cases_fail():
    for module in (npn_pair, npn_mirror):
        with pytest.raises(ValueError, match=f"no {module.CELL} case"):
            module.config([])
    with pytest.raises(ValueError, match="not npn_mirror"):
        npn_mirror.config([case_of("npn_pair", "x")])
    with pytest.raises(ValueError, match="nx = 12"):
        npn_pair.config([case_of("npn_pair", "x", nx=12)])
    with pytest.raises(ValueError, match="form = 'common'"):
        npn_pair.config([case_of("npn_pair", "x", form="common")])
    assert math.isfinite(bipolar.THERMAL_V)
