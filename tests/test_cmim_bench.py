"""cap_cmim array bench tests."""

import statistics
from pathlib import Path

import pytest

from henlay import cell as cells
from henlay import crossings, ngspice, signoff_config, sweep
from henlay.benches import cmim_array as bench
from henlay.benches.mirror_simple import SAMPLES
from henlay.views import spice

MONTE_CARLO = 200
SEED = 7
ARRAY = cells.get("cmim_array")


def sweep_case(name):
    return next(case for case in sweep.load_all(sweep.sweep_files()) if case.name == name)


def case_of(key, **params):
    return sweep.Case(f"cmim_array_{key}", "cmim_array", params, source="t")


def schematic(case):
    params = ARRAY.from_dict(dict(case.params))
    return spice.subckt(case.name, [port.name for port in ARRAY.ports(params)],
                        ARRAY.schematic(params))


def with_models(deck, library, models):
    return deck.replace(".control", f".lib cornerCAP.lib {library}\n{models}.control", 1)


def test_hand_figures_in_closed_form():
    params = ARRAY.from_dict(dict(w=5.0, l=5.0, groups=[2, 6]))
    # 1.5 fF/um2 x 25 um2 + 40 aF/um x 20 um, and 1.35 and 1.65 fF/um2 at the corners.
    assert bench.unit_ff(params) == pytest.approx(38.3)
    assert bench.unit_ff(params, "passive_bcs") == pytest.approx(34.55)
    assert bench.unit_ff(params, "passive_wcs") == pytest.approx(42.05)
    assert bench.group_ff(params, 1) == pytest.approx(6 * 38.3)
    # The kit draws 1 % for a 1 um2 unit: 0.2 % for 25 um2, sqrt(1/2 + 1/6) of it for 2:6.
    assert bench.unit_sigma_pct() == pytest.approx(1.0)
    assert bench.ratio_sigma_pct(params, 1) == pytest.approx(0.2 * (2 / 3) ** 0.5)
    lone = ARRAY.from_dict(dict(w=5.0, l=5.0, groups=[4]))
    assert bench.group_sigma_pct(lone) == pytest.approx(0.1)


@pytest.mark.parametrize("library, corner", [("cap_typ", "tt"), ("cap_bcs", "passive_bcs"),
                                             ("cap_wcs", "passive_wcs")])
def test_the_deck_meets_the_hand_figure_on_the_schematic(tmp_path, library, corner):
    # The schematic has no wiring, so the deck must read the MIMs' area and perimeter
    # capacitance alone, within 0.1 %, at the corner's own area capacitance.
    case = sweep_case("cmim_array_r13")
    params = ARRAY.from_dict(dict(case.params))
    deck = with_models(bench.deck([case]), library, schematic(case))
    names = ["r13_c1_ff", "r13_c2_ff", "r13_c1_err_pct", "r13_c2_err_pct", "r13_c2_ratio_err_pct"]
    found = {name: values[0] for name, values in ngspice.run(deck, tmp_path, names).items()}
    print(corner, found)
    for group in (0, 1):
        hand = bench.group_ff(params, group, corner)
        print(f"C{group + 1}: {found[f'r13_c{group + 1}_ff']:.3f} fF, hand {hand:.3f} fF")
        assert found[f"r13_c{group + 1}_ff"] == pytest.approx(hand, rel=1e-3)
        assert abs(found[f"r13_c{group + 1}_err_pct"]) < 0.1
    assert abs(found["r13_c2_ratio_err_pct"]) < 0.01


STANDIN = """.subckt {name} C1 C2 B
Ca C1 B {c1}f
Cb C2 B {c2}f
.ends {name}"""


@pytest.mark.parametrize("scale_1, scale_2", [(1.03, 0.98), (0.98, 1.03)])
def test_error_and_ratio_read_known_stand_ins_either_way(tmp_path, scale_1, scale_2):
    case = case_of("standin", w=5.0, l=5.0, groups=[2, 6])
    params = ARRAY.from_dict(dict(case.params))
    model = STANDIN.format(name=case.name, c1=bench.group_ff(params, 0) * scale_1,
                           c2=bench.group_ff(params, 1) * scale_2)
    deck = with_models(bench.deck([case]), "cap_typ", model + "\n")
    names = ["standin_c1_err_pct", "standin_c2_err_pct", "standin_c2_ratio_err_pct"]
    found = {name: values[0] for name, values in ngspice.run(deck, tmp_path, names).items()}
    print(found)
    assert found["standin_c1_err_pct"] == pytest.approx(100 * (scale_1 - 1), abs=1e-3)
    assert found["standin_c2_err_pct"] == pytest.approx(100 * (scale_2 - 1), abs=1e-3)
    assert found["standin_c2_ratio_err_pct"] == pytest.approx(100 * (scale_2 / scale_1 - 1),
                                                              abs=1e-3)


def monte_carlo(tmp_path, case, figure):
    params = ARRAY.from_dict(dict(case.params))
    deck = bench.mismatch_deck(case, params)
    body, control = deck.split(".control", 1)
    lets = [line for line in control.splitlines() if line.startswith("let ")]
    text = "\n".join([body.splitlines()[0], ".lib cornerCAP.lib cap_typ_mismatch",
                      schematic(case)] + body.splitlines()[1:]
                     + [".control", f"setseed {SEED}", "let run = 0",
                        f"dowhile run < {MONTE_CARLO}", "  reset", "  ac lin 1 1e6 1e6"]
                     + [f"  {line}" for line in lets]
                     + [f"  print {figure}", "  let run = run + 1", "end", ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, [figure])[figure]
    assert len(values) == MONTE_CARLO and len(set(values)) == MONTE_CARLO
    return statistics.stdev(values)


@pytest.mark.parametrize("name, figure", [("cmim_array_r13", "c2_ratio_err_pct"),
                                          ("cmim_array_typical", "c1_err_pct")])
def test_sigma_against_a_monte_carlo_of_its_own(tmp_path, name, figure):
    case = sweep_case(name)
    params = ARRAY.from_dict(dict(case.params))
    measured = monte_carlo(tmp_path, case, figure)
    hand = bench.ratio_sigma_pct(params, 1) if len(params.groups) > 1 else \
        bench.group_sigma_pct(params)
    print(f"{name}: sigma {measured:.4f} % over {MONTE_CARLO} samples, hand {hand:.4f} %")
    # 200 samples hold a sigma to about 5 %; one draw for all units would read 2 to 3
    # times higher.
    assert 0.8 < measured / hand < 1.25


def test_config_names_rows_and_limits():
    cases = [case_of("pair", w=5.0, l=5.0, groups=[2, 6]), case_of("lone", w=5.0, l=5.0,
                                                                     groups=[4])]
    benches, rows, decks = bench.config(cases)
    assert [item["name"] for item in benches] == ["cmim_array", "ca_mismatch_pair",
                                                   "ca_mismatch_lone"]
    assert sorted(decks) == ["cmim_array.sp", "cmim_array_mismatch_lone.sp",
                             "cmim_array_mismatch_pair.sp"]
    by_name = {row["name"]: row for row in rows}
    print(sorted(by_name))
    assert sorted(by_name) == ["ca_lone_c1", "ca_lone_c1_sigma", "ca_pair_c1", "ca_pair_c2",
                               "ca_pair_c2_ratio", "ca_pair_c2_ratio_sigma"]
    assert (by_name["ca_pair_c1"]["min"], by_name["ca_pair_c1"]["max"]) == (-1.0, 10.0)
    assert (by_name["ca_pair_c2_ratio"]["min"], by_name["ca_pair_c2_ratio"]["max"]) == (-1.0, 1.0)
    assert "76.6, 69.1, 84.1 fF" in by_name["ca_pair_c1"]["about"]
    spread = by_name["ca_pair_c2_ratio_sigma"]
    assert spread["samples"] == SAMPLES and spread["statistic"] == "sigma"
    assert spread["min"] < 0.163 < spread["max"]
    assert by_name["ca_lone_c1_sigma"]["figure"] == "ca_mismatch_lone.c1_err_pct"


def test_no_case_and_garbled_cases_fail():
    with pytest.raises(ValueError, match="no cmim_array case"):
        bench.config([])
    with pytest.raises(ValueError, match="not cmim_array"):
        bench.config([sweep.Case("npn_pair_x", "npn_pair", {}, source="t")])
    with pytest.raises(ValueError, match=r"groups = \[1, 1\]"):
        bench.config([case_of("odd", groups=[1, 1])])


def test_a_missing_or_garbled_mismatch_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "kit", lambda: tmp_path)
    (tmp_path / "models").mkdir()
    with pytest.raises(RuntimeError, match="cannot read the kit's capacitor mismatch"):
        bench.unit_sigma_pct()
    (tmp_path / "models" / "capacitors_mod_mismatch.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\n.param cap_carea_mm='gauss(1, 0.01)'\n.ends cap_cmim\n")
    with pytest.raises(RuntimeError, match="no area factor"):
        bench.unit_sigma_pct()


def test_the_crossings_run_the_capacitance_rows_at_every_supply():
    text, decks = signoff_config.config(Path("."), crossings.CROSSINGS + crossings.INFORMATION,
                                        "t", project=False)
    rows = [block for block in text.split("[[spec]]") if 'figure = "cmim_array.' in block]
    print(len(rows), "cmim rows in the crossings")
    assert rows and all("samples" not in row and "VDD moves nothing" in row for row in rows)
    assert "cap_carea" in decks["cmim_array.sp"]
