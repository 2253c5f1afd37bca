"""Simple mirror mismatch tests.

The Pelgrom limit against a closed-form calculation, the kit's coefficients read back, a garbled library, and the
estimate against a second simulation: an ngspice Monte Carlo of its own on the kit's
mismatch models (catches a factor of 2 in area, sqrt 2 or gm/Id).
"""

import math
import statistics
from pathlib import Path

import pytest

from henlay import cell as cells
from henlay import ngspice, sweep
from henlay.benches import mirror_simple as bench
from henlay.views import spice

ROOT = Path(__file__).resolve().parents[1]
MIRROR = cells.get("mirror_simple")
SAMPLES = 200
SEED = 7


def test_pelgrom_in_closed_form():
    # nmos 2 units of 2 x 10 um x 0.5 um: 20 um^2 each side. At gm/Id = 15 /V,
    # A_VT = 3.9 mV um and A_beta = 0.5 % um: hypot(58.5, 5) mV... in fractions
    # hypot(0.0585, 0.005) = 0.05871, x sqrt(2 / 20) = 0.3162 -> 1.857 %.
    params = MIRROR.from_dict(dict(type="nmos", w=10.0, l=0.5, units=2, ratio=1))
    assert bench.gate_areas(params) == (20.0, 20.0)
    assert bench.pelgrom_pct(params, 15.0, (0.0039, 0.005)) == pytest.approx(1.857, abs=0.001)
    # Ratio 4 makes the output four times larger: sqrt(1/20 + 1/80) = 0.25 -> 1.468 %.
    params = MIRROR.from_dict(dict(type="nmos", w=10.0, l=0.5, units=2, ratio=4))
    assert bench.pelgrom_pct(params, 15.0, (0.0039, 0.005)) == pytest.approx(1.468, abs=0.001)


def test_kit_coefficients_and_chi_square_bound():
    assert bench.kit_mismatch("nmos") == (0.0039, 0.005)
    assert bench.kit_mismatch("pmos") == (0.0022, 0.0033)
    low, high = bench.chi_square_bound(40)
    assert low == pytest.approx(0.646, abs=0.002) and high == pytest.approx(1.384, abs=0.002)
    with pytest.raises(ValueError, match="at least 2"):
        bench.chi_square_bound(1)


def test_a_garbled_or_missing_mismatch_library_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="cannot read"):
        bench.kit_mismatch("nmos")
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = x\n")
    with pytest.raises(RuntimeError, match="delvto"):
        bench.kit_mismatch("nmos")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no ngspice models"):
        bench.kit_mismatch("nmos")


def test_pelgrom_estimate_agrees_with_a_monte_carlo_of_its_own(tmp_path):
    case = next(case for case in sweep.load_all(sweep.sweep_files(ROOT))
                if case.name == "mirror_simple_n_wide")
    params = MIRROR.from_dict(dict(case.params))
    current = bench.iref_ua(params)
    names = [port.name for port in MIRROR.ports(params)]
    subcircuit = spice.subckt(case.name, names, MIRROR.schematic(params))
    deck = "\n".join([
        "mirror_simple_n_wide Monte Carlo on the kit's mismatch models",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        subcircuit,
        "Vdd vdd 0 1.2",
        f"Iref vdd in {current}u",
        f"Xdut in out 0 {case.name}",
        "Vsense out follow 0",
        "Bfollow follow 0 V=V(in)",
        ".nodeset v(in)=0.5",
        ".control",
        f"setseed {SEED}",
        "let run = 0",
        f"dowhile run < {SAMPLES}",
        "  reset",
        "  op",
        f"  let ratio_err_pct = 100*(-i(vsense)/({current}e-6) - 1)",
        "  print ratio_err_pct",
        "  let run = run + 1",
        "end",
        ".endc",
        ".end", ""])
    print(f"running {SAMPLES} samples of {case.name}")
    errors = ngspice.run(deck, tmp_path, ["ratio_err_pct"])["ratio_err_pct"]
    assert len(errors) == SAMPLES and len(set(errors)) == SAMPLES
    measured = statistics.stdev(errors)
    gm_id = bench.gm_over_id([case])[case.name]
    estimate = bench.pelgrom_pct(params, gm_id, bench.kit_mismatch("nmos"))
    print(f"sigma = {measured:.3f} %, Pelgrom = {estimate:.3f} %, gm/Id = {gm_id:.2f} /V")
    # 200 samples hold the sigma to about 5 %; the dw and dl terms add a few %.
    assert 0.8 < measured / estimate < 1.25
    assert 10 < gm_id < 20 and math.isfinite(estimate)
