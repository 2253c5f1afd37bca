"""Simple mirror bench tests.

The bench generator and its limits: a hand calculation, and the generated deck run by
ngspice on a linear stand-in whose ratio error and output resistance are known in closed
form (catches a swapped sign or a factor of 2)."""

import re
import shutil
import subprocess

import pytest

from henlay import sweep
from henlay.benches import mirror_simple as bench
from henlay.cells import mirror_simple as ms


def test_reference_current_and_rout_floor_in_closed_form():
    # nmos 2 fingers x 1 um / 0.5 um = 4 squares x 2 uA = 8 uA; output 2 x 8 = 16 uA;
    # floor 1 V / 16 uA = 62.5 kOhm.
    p = ms.Params(type="nmos", w=1.0, l=0.5, units=1, ratio=2)
    assert bench.iref_ua(p) == 8.0
    assert bench.rout_min_kohm(p) == 62.5
    # pmos 4 fingers x 2 um / 0.5 um = 16 squares x 0.7 uA = 11.2 uA; output 4 x 11.2 =
    # 44.8 uA; floor 3 V / 44.8 uA = 67.0 kOhm.
    p = ms.Params(type="pmos", w=2.0, l=0.5, units=2, ratio=4)
    assert bench.iref_ua(p) == 11.2
    assert bench.rout_min_kohm(p) == 67.0
    # pmos under 0.5 um takes the 1 V floor.
    assert bench.va_min_v(ms.Params(type="pmos", l=0.13, w=0.3)) == 1.0


def test_no_case_no_deck():
    with pytest.raises(ValueError, match="no mirror_simple case"):
        bench.deck([])


# Linear stand-ins. nmos: IN is 40 kOhm to VSS; OUT sinks ratio x I(IN) through a VCCS and
# has 200 kOhm to VSS. With OUT at V(IN) = 40k x I_ref the output current is
# ratio x I_ref + V(IN) / 200k, so the ratio error is 100 x 40k / (200k x ratio) %, and
# r_out is 200 kOhm. The pmos stand-in mirrors it about VDD.
STANDIN = {
    "nmos": """.subckt {name} IN OUT VSS
RIN IN VSS 40k
GOUT OUT VSS IN VSS {gm}
ROUT OUT VSS 200k
.ends""",
    "pmos": """.subckt {name} IN OUT VDD VSS
RIN VDD IN 40k
GOUT VDD OUT VDD IN {gm}
ROUT VDD OUT 200k
.ends""",
}


@pytest.mark.parametrize("kind,ratio", [("nmos", 2), ("pmos", 4)])
def test_deck_measures_a_known_stand_in(tmp_path, kind, ratio):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    name = f"mirror_simple_{kind}_t"
    case = sweep.Case(name, "mirror_simple",
                      {"type": kind, "w": 1.0, "l": 0.5, "units": 2, "ratio": ratio}, source="t")
    deck = bench.deck([case])
    gm = ratio / 40e3
    body = deck.replace(".control", STANDIN[kind].format(name=name, gm=gm) + "\n.param vdd=1.2\n.control", 1)
    (tmp_path / "b.sp").write_text(body)
    r = subprocess.run(["ngspice", "-b", "b.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figs = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", r.stdout, re.M))
    k = f"{kind}_t"
    assert float(figs[f"{k}_ratio_err_pct"]) == pytest.approx(100 * 40e3 / (200e3 * ratio), rel=1e-3)
    assert float(figs[f"{k}_rout_kohm"]) == pytest.approx(200.0, rel=1e-3)
