"""Matched pair bench tests.

The Pelgrom figure against a closed-form calculation; the generated decks run by ngspice on linear stand-ins with a
known built-in offset of both signs (catches a swapped sign or a factor of 2 or 1000); the
Pelgrom estimate against a Monte Carlo of its own on the kit's mismatch models (catches a
factor of 2 in area, sqrt 2 or gm/Id); no case and garbled cases refused.
"""

import math
import statistics
from pathlib import Path

import pytest

from henlay import cell as cells
from henlay import ngspice, sweep
from henlay.benches import pair as bench
from henlay.benches import pair_centroid, pair_interdigitated
from henlay.benches.mirror_simple import SAMPLES as ROW_SAMPLES
from henlay.benches.mirror_simple import chi_square_bound, kit_mismatch
from henlay.devices import pair
from henlay.views import spice

ROOT = Path(__file__).resolve().parents[1]
MONTE_CARLO = 200
SEED = 7


def case_of(cell, key, **params):
    return sweep.Case(f"{cell}_{key}", cell, params, source="t")


def test_pelgrom_in_closed_form():
    # nmos 4 fingers x 1 um x 0.5 um: W L = 2 um^2 a device. At gm/Id = 15 /V, A_VT =
    # 3.9 mV um and A_beta = 0.5 % um: hypot(3.9, 5 / 15) = 3.914 mV um, x sqrt(2 / 2).
    params = pair.Params(type="nmos", w=1.0, l=0.5, units=2)
    assert bench.sigma_vos_mv(params, 15.0, (0.0039, 0.005)) == pytest.approx(3.914, abs=0.001)
    # pmos 4 fingers x 2 um x 0.5 um: 4 um^2. At 12 /V, A_VT = 2.2 mV um and A_beta =
    # 0.33 % um: hypot(2.2, 3.3 / 12) = 2.2171 mV um, x sqrt(2 / 4) -> 1.568 mV.
    params = pair.Params(type="pmos", w=2.0, l=0.5, units=2)
    assert bench.sigma_vos_mv(params, 12.0, (0.0022, 0.0033)) == pytest.approx(1.568, abs=0.001)


def test_config_names_files_and_limits():
    low, high = chi_square_bound()
    for module, prefix in ((pair_interdigitated, "pi"), (pair_centroid, "pc")):
        cell = module.CELL
        case = case_of(cell, "n_typical", type="nmos", w=1.0, l=0.5, units=2)
        print(f"config of {case.name}")
        benches, rows, decks = module.config([case])
        assert [item["name"] for item in benches] == [cell, f"{prefix}_cap",
                                                      f"{prefix}_mismatch_n_typical"]
        assert sorted(decks) == [f"{cell}.sp", f"{cell}_cap.sp", f"{cell}_mismatch_n_typical.sp"]
        offset, capacitance, spread = rows
        assert capacitance["figure"] == f"{prefix}_cap.n_typical_cdrain_pct"
        assert capacitance["max"] == -capacitance["min"] == bench.CAP_LIMIT_PCT
        assert offset["figure"] == f"{cell}.n_typical_offset_uv"
        assert spread["figure"] == f"{prefix}_mismatch_n_typical.offset_mv"
        assert spread["samples"] == ROW_SAMPLES and spread["statistic"] == "sigma"
        sigma = spread["max"] / high
        assert spread["min"] == pytest.approx(sigma * low, rel=0.01)
        assert offset["max"] == -offset["min"] == pytest.approx(bench.OFFSET_LIMIT * sigma * 1000, rel=0.01)
        # gm/Id near 14 /V puts the sigma a little above the A_VT term alone, 3.9 mV.
        assert 3.9 < sigma < 4.0


# Linear stand-ins: each device's drain current is g x its gate-source voltage, and B's
# gate carries a built-in offset, so the currents are equal at V(GB) - V(GA) = vos.
STANDIN = {
    "nmos": """.subckt {name} GA GB DA DB S VSS
Gma DA S GA S {g}
Voff GB gbi {vos}
Gmb DB S gbi S {g}
Rleak S VSS 1e12
.ends {name}""",
    "pmos": """.subckt {name} GA GB DA DB S VDD VSS
Gma S DA S GA {g}
Voff GB gbi {vos}
Gmb S DB S gbi {g}
Rleak VDD S 1e12
.ends {name}""",
}
OFFSETS_MV = {("nmos", "plus"): 1.5, ("nmos", "minus"): -0.8,
              ("pmos", "plus"): 2.0, ("pmos", "minus"): -1.2}


def standins(cell, cases):
    lines = []
    for case in cases:
        params = bench.params_of(cell, case)
        sign = case.name.rsplit("_", 1)[1]
        g = pair.drain_ua(params) * 1e-6 / 0.2
        vos = OFFSETS_MV[params.type, sign] / 1000
        lines.append(STANDIN[params.type].format(name=case.name, g=f"{g:.6g}", vos=f"{vos:g}"))
    return "\n".join(lines) + "\n.param vdd=1.2\n"


def test_deck_measures_known_stand_ins(tmp_path):
    cell = "pair_centroid"
    cases = [case_of(cell, f"{kind[0]}_{sign}", type=kind, w=2.0, l=0.5, units=2)
             for kind, sign in OFFSETS_MV]
    deck = bench.deck(cell, cases)
    body = deck.replace(".control", standins(cell, cases) + ".control", 1)
    names = [f"{kind[0]}_{sign}_offset_uv" for kind, sign in OFFSETS_MV]
    print(f"running the systematic deck on {len(cases)} stand-ins")
    found = ngspice.run(body, tmp_path / "systematic", names)
    for (kind, sign), name in zip(OFFSETS_MV, names):
        print(f"{name} = {found[name][0]:.2f} uV, built in {OFFSETS_MV[kind, sign] * 1000:g} uV")
        assert found[name][0] == pytest.approx(OFFSETS_MV[kind, sign] * 1000, rel=1e-3)

    # Run each mismatch deck on its stand-in: the same servo, printed in mV.
    for case in cases:
        params = bench.params_of(cell, case)
        text = bench.mismatch_deck(cell, case, params)
        body = text.replace(".control", standins(cell, [case]) + ".control", 1)
        found = ngspice.run(body, tmp_path / case.name, ["offset_mv"])["offset_mv"]
        kind, sign = params.type, case.name.rsplit("_", 1)[1]
        print(f"{case.name}: offset_mv = {found[0]:.4f}")
        assert found[0] == pytest.approx(OFFSETS_MV[kind, sign], rel=1e-3)


# Stand-ins with a known drain capacitance each, in both orders.
CAP_STANDIN = {
    "nmos": """.subckt {name} GA GB DA DB S VSS
Ca DA VSS {ca}
Cb DB VSS {cb}
Rs S VSS 1e5
.ends {name}""",
    "pmos": """.subckt {name} GA GB DA DB S VDD VSS
Ca DA VDD {ca}
Cb DB VSS {cb}
Rs VDD S 1e5
.ends {name}""",
}
CAPS_FF = {"n_more_a": ("nmos", 5.0, 4.0), "n_more_b": ("nmos", 4.0, 5.0),
           "p_more_a": ("pmos", 3.3, 3.0), "p_more_b": ("pmos", 3.0, 3.3)}


def test_cap_deck_measures_known_stand_ins(tmp_path):
    cell = "pair_interdigitated"
    cases = [case_of(cell, key, type=kind, w=1.0, l=0.5, units=2)
             for key, (kind, _, _) in CAPS_FF.items()]
    deck = bench.cap_deck(cell, cases)
    models = "\n".join(CAP_STANDIN[kind].format(name=f"{cell}_{key}", ca=f"{ca}f", cb=f"{cb}f")
                       for key, (kind, ca, cb) in CAPS_FF.items())
    body = deck.replace(".control", models + "\n.param vdd=1.2\n.control", 1)
    names = [f"{key}_cdrain_pct" for key in CAPS_FF]
    print(f"running the capacitance deck on {len(cases)} stand-ins")
    found = ngspice.run(body, tmp_path, names)
    for key, (kind, ca, cb) in CAPS_FF.items():
        value = found[f"{key}_cdrain_pct"][0]
        hand = 100 * (ca / cb - 1)
        print(f"{key}: {value:.4f} %, from {ca} fF and {cb} fF {hand:.4f} %")
        assert value == pytest.approx(hand, rel=1e-4)


def test_pelgrom_estimate_agrees_with_a_monte_carlo_of_its_own(tmp_path):
    cell = "pair_centroid"
    case = next(case for case in sweep.load_all(sweep.sweep_files(ROOT))
                if case.name == "pair_centroid_n_typical")
    kind = cells.get(cell)
    params = bench.params_of(cell, case)
    names = [port.name for port in kind.ports(params)]
    subcircuit = spice.subckt(case.name, names, kind.schematic(params))
    netlist = bench.mismatch_deck(cell, case, params).split(".control", 1)[0]
    lines = netlist.splitlines()
    deck = "\n".join([
        f"{case.name} Monte Carlo on the kit's mismatch models",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        ".param vdd=1.2",
        subcircuit] + lines[1:] + [
        ".control",
        f"setseed {SEED}",
        "let run = 0",
        f"dowhile run < {MONTE_CARLO}",
        "  reset",
        "  op",
        "  let offset_mv = 1e3*(v(gb_n_typical)-v(gn))",
        "  print offset_mv",
        "  let run = run + 1",
        "end",
        ".endc",
        ".end", ""])
    print(f"running {MONTE_CARLO} samples of {case.name}")
    offsets = ngspice.run(deck, tmp_path, ["offset_mv"])["offset_mv"]
    assert len(offsets) == MONTE_CARLO and len(set(offsets)) == MONTE_CARLO
    measured = statistics.stdev(offsets)
    gm_id = bench.gm_over_id(cell, [case])[case.name]
    estimate = bench.sigma_vos_mv(params, gm_id, kit_mismatch("nmos"))
    print(f"sigma = {measured:.3f} mV, Pelgrom = {estimate:.3f} mV, gm/Id = {gm_id:.2f} /V, "
          f"worst {max(map(abs, offsets)):.2f} mV")
    # 200 samples hold the sigma to about 5 %; the dw and dl terms add a few %.
    assert 0.8 < measured / estimate < 1.25
    assert 10 < gm_id < 20 and math.isfinite(estimate)
    # A false solution of the servo would stand far out of the spread.
    assert max(map(abs, offsets)) < 6 * estimate


def test_no_case_fails():
    for module in (pair_interdigitated, pair_centroid):
        with pytest.raises(ValueError, match=f"no {module.CELL} case"):
            module.config([])
        with pytest.raises(ValueError, match=f"no {module.CELL} case"):
            bench.deck(module.CELL, [])
        with pytest.raises(ValueError, match=f"no {module.CELL} case"):
            bench.cap_deck(module.CELL, [])


@pytest.mark.parametrize("params,match", [
    (dict(type="xmos", w=1.0, l=0.5, units=2), "xmos"),
    (dict(type="nmos", w="wide", l=0.5, units=2), "w = 'wide'"),
    (dict(type="nmos", w=1.0, l=0.5, units=3), "units = 3"),
    (dict(type="nmos", w=1.0, l=0.5, units=2, ratio=2), "unknown parameter"),
])
def test_a_garbled_case_fails(params, match):
    case = case_of("pair_centroid", "bad", **params)
    with pytest.raises(ValueError, match=match):
        pair_centroid.config([case])


def test_a_case_of_another_cell_fails():
    case = case_of("pair_interdigitated", "n_typical", type="nmos", w=1.0, l=0.5, units=2)
    with pytest.raises(ValueError, match="not pair_centroid"):
        pair_centroid.config([case])
