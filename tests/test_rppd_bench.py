"""rppd string bench tests."""

import math
import re
import statistics

import pytest

from henlay import cell as cells
from henlay import ngspice, sweep
from henlay.benches import rppd_string as bench
from henlay.cells import rppd_string
from henlay.views import spice

MONTE_CARLO = 200
SEED = 13
KIND = cells.get("rppd_string")


def case_of(key, **params):
    return sweep.Case(f"rppd_string_{key}", "rppd_string", params, source="t")


def real_case(name):
    return next(item for item in sweep.load_all(sweep.sweep_files()) if item.name == name)


def model_of(case):
    params = KIND.from_dict(dict(case.params))
    return spice.subckt(case.name, [port.name for port in KIND.ports(params)],
                        KIND.schematic(params))


def test_hand_figures_in_closed_form():
    # 260 ohm x 10 um / 1.006 um + 2 x 35 ohm um / 1 um.
    assert rppd_string.segment_ohm(1.0, 10.0) == pytest.approx(2654.493, abs=1e-3)
    assert [bench.corner_sheet(corner) for corner in ("typ", "bcs", "wcs")] == [260, 234, 286]
    terms = bench.mismatch_terms()
    print("mismatch terms", terms)
    assert terms == dict(width_offset_um=pytest.approx(0.006), xw=0.006, smm_rsh=1.5,
                         smm_w=0.01, smm_l=0.01)
    # w = 0.5, l = 2: W = 0.506, Weff = 0.512 um; body 260 x 2 / 0.512 = 1015.6 ohm of
    # 1155.6 ohm.
    body = math.sqrt(0.015 ** 2 / (2 * 0.506) + (0.01 / math.sqrt(2) / 0.512) ** 2
                     + (0.01 / math.sqrt(0.506) / 2) ** 2)
    assert bench.segment_sigma(0.5, 2.0) == pytest.approx(body * 1015.625 / 1155.625, rel=1e-6)
    # T1 of [1, 2]: x = 2/3, so (1 - x) x sigma x sqrt(1/2 + 1/1).
    params = KIND.from_dict(dict(w=0.5, l=2.0, taps=[1, 2]))
    hand = 100 / 3 * bench.segment_sigma(0.5, 2.0) * math.sqrt(1.5)
    assert bench.tap_sigma_pct(params, 1) == pytest.approx(hand)


def test_resistance_against_the_simulation_at_typical(tmp_path):
    # The hand figure takes DWRPPD = 6 nm; the kit's model widens by 12 nm, which the
    # 1.5 % tolerance holds at the least w and which a factor of 2 would pass far.
    for name in ("rppd_string_min", "rppd_string_typical", "rppd_string_divider"):
        case = real_case(name)
        params = bench.params_of(case)
        deck = bench.deck([case]).replace(
            ".control", f".lib cornerRES.lib res_typ\n{model_of(case)}.control", 1)
        key = bench.short(case.name)
        value = ngspice.run(deck, tmp_path / key, [f"{key}_r_kohm"])[f"{key}_r_kohm"][0]
        hand = rppd_string.string_ohm(params) / 1000
        print(f"{name}: {value:.5g} kOhm simulated, {hand:.5g} kOhm by hand, "
              f"{100 * (value / hand - 1):+.2f} %")
        assert abs(value / hand - 1) < bench.TOLERANCE_PCT / 100


# A stand-in string of ideal resistors: section 1 of 1 kOhm, section 2 of 2 kOhm less
# 0.3 %, so T1 reads 1.994/2.994 against 2/3.
STANDIN = """.subckt {name} A B T1 VSS
R1 A T1 1000
R2 T1 B 1994
.ends {name}"""


def test_deck_measures_a_known_stand_in(tmp_path):
    case = case_of("standin", w=1.0, l=10.0, taps=[1, 2])
    deck = bench.deck([case]).replace(".control", STANDIN.format(name=case.name) + "\n.control", 1)
    names = ["standin_r_kohm", "standin_s1_r_kohm", "standin_s2_r_kohm",
             "standin_t1_ratio_err_pct"]
    found = {name: values[0] for name, values in ngspice.run(deck, tmp_path, names).items()}
    print(found)
    assert found["standin_r_kohm"] == pytest.approx(2.994, rel=1e-6)
    assert found["standin_s1_r_kohm"] == pytest.approx(1.0, rel=1e-6)
    assert found["standin_s2_r_kohm"] == pytest.approx(1.994, rel=1e-6)
    # ngspice prints four digits here: -0.1002 %.
    assert found["standin_t1_ratio_err_pct"] == pytest.approx(100 * (1.994 / 2.994 * 1.5 - 1),
                                                              abs=1e-4)


def monte_carlo(tmp_path, case, figure):
    params = bench.params_of(case)
    deck = bench.mismatch_deck(case, params)
    body = deck.split(".control", 1)[0].splitlines()
    expression = re.search(rf"^let {figure} = (.*)$", deck, re.M).group(1)
    text = "\n".join([f"{case.name} Monte Carlo on the kit's resistor mismatch models",
                      ".lib cornerRES.lib res_typ_mismatch", model_of(case)]
                     + body[1:] + [".control", f"setseed {SEED}", "let run = 0",
                                   f"dowhile run < {MONTE_CARLO}", "  reset", "  op",
                                   f"  let {figure} = {expression}", f"  print {figure}",
                                   "  let run = run + 1", "end", ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, [figure])[figure]
    assert len(values) == MONTE_CARLO and len(set(values)) == MONTE_CARLO
    return values


def test_tap_sigma_against_a_monte_carlo_of_its_own(tmp_path):
    case = real_case("rppd_string_tap_min")
    values = monte_carlo(tmp_path, case, "t1_ratio_err_pct")
    measured = statistics.stdev(values)
    hand = bench.tap_sigma_pct(bench.params_of(case), 1)
    print(f"sigma {measured:.3f} % over {MONTE_CARLO} samples, hand {hand:.3f} %")
    # 200 samples hold a sigma to about 5 %.
    assert 0.8 < measured / hand < 1.25


def test_plain_sigma_against_a_monte_carlo_of_its_own(tmp_path):
    case = real_case("rppd_string_min")
    values = monte_carlo(tmp_path, case, "r_kohm")
    measured = statistics.stdev(values) / statistics.mean(values)
    params = bench.params_of(case)
    hand = bench.segment_sigma(params.w, params.l) / math.sqrt(params.n)
    print(f"sigma/mean {100 * measured:.3f} % over {MONTE_CARLO} samples, hand {100 * hand:.3f} %")
    assert 0.8 < measured / hand < 1.25


def test_config_names_corners_and_limits():
    case = case_of("t", w=1.0, l=10.0, taps=[1, 2])
    benches, rows, decks = bench.config([case])
    assert [item["name"] for item in benches] == ["rppd_string", "rs_mismatch_t"]
    assert sorted(decks) == ["rppd_string.sp", "rppd_string_mismatch_t.sp"]
    by_name = {row["name"]: row for row in rows}
    typical = by_name["rs_t_r_typ"]
    assert typical["corners"] == ["tt"] and typical["only"] == "project"
    hand = 3 * 2.654473
    assert typical["min"] == pytest.approx(hand * 0.985, rel=1e-3)
    assert typical["max"] == pytest.approx(hand * 1.015, rel=1e-3)
    assert by_name["rs_t_r_wcs"]["corners"] == ["passive_wcs"]
    spread = by_name["rs_t_r"]
    assert spread["only"] == "crossings" and spread["min"] < by_name["rs_t_r_bcs"]["max"]
    assert by_name["rs_t_t1_ratio"]["max"] == -by_name["rs_t_t1_ratio"]["min"] == 0.1
    assert by_name["rs_t_t1_ratio_sigma"]["samples"] == 40
    assert "rs_t_s2_r_typ" in by_name and "rs_t_s2_r" not in by_name


def test_no_case_and_garbled_cases_fail():
    with pytest.raises(ValueError, match="no rppd_string case"):
        bench.config([])
    with pytest.raises(ValueError, match="not rppd_string"):
        bench.config([sweep.Case("x", "npn_pair", {}, source="t")])
    with pytest.raises(ValueError, match="have odd counts"):
        bench.config([case_of("x", taps=[1, 1])])


def test_a_library_it_cannot_read_fails(tmp_path, monkeypatch):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "cornerRES.lib").write_text(".LIB res_typ\n.ENDL res_typ\n")
    monkeypatch.setattr(ngspice, "kit", lambda: tmp_path)
    with pytest.raises(RuntimeError, match="no rsh_rppd in res_typ"):
        bench.corner_sheet("typ")
    with pytest.raises(RuntimeError, match="cannot read the kit's resistors_mod_mismatch.lib"):
        bench.mismatch_terms()
    (tmp_path / "models" / "resistors_mod_mismatch.lib").write_text(
        ".subckt rppd 1 2 bn\n.param weff=w+0.006e-6\n.model res_rppd r3_cmc\n+xw=0.006\n.ends rppd\n")
    with pytest.raises(RuntimeError, match="rppd gives no smm_rsh, smm_w, smm_l"):
        bench.mismatch_terms()
