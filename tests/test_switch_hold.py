"""rr_opamp switch hold against a ramp."""

from pathlib import Path

import pytest

from blocks.rr_opamp import sizing
from blocks.rr_opamp import benches
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
VDD = 1.14


def ramp_deck():
    """Two buffers at 0.1 and 0.9 VDD while VDD ramps over 1 ms from 0 V at tt: the
    supply at which the enable sink MEN passes half its final current, and at which
    the pair that carries each rail's tail (pmos at 0.1 VDD, nmos at 0.9 VDD) passes
    half its own tail's final current. Device currents of the schematic only."""
    lines = ["rr_opamp switch hold ramp", *benches.TT_MODELS, f".include {NETLIST}",
             f".param vdd={VDD}", "Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})",
             "Vmid mid 0 dc {vdd/2} pwl(0 0 1m {vdd/2})"]
    for index, share in ((1, 0.1), (2, 0.9)):
        lines += [f"Vin{index} in{index} 0 dc {{{share}*vdd}} pwl(0 0 1m {{{share}*vdd}})",
                  f"Xs{index} vdd 0 in{index} out{index} out{index} rr_opamp",
                  f"RL{index} out{index} mid 10k", f"CL{index} out{index} 0 5p"]
    probes = {"enable": ("xs1.xmen", "nmos"), "tail_p": ("xs1.xmpt", "pmos"),
              "pair_pa": ("xs1.xpip.xma", "pmos"), "pair_pb": ("xs1.xpip.xmb", "pmos"),
              "tail_n": ("xs2.xmnt", "nmos"), "pair_na": ("xs2.xpin.xma", "nmos"),
              "pair_nb": ("xs2.xpin.xmb", "nmos")}
    saves = " ".join(f"@n.{name}.nsg13_lv_{kind}[ids]" for name, kind in probes.values())
    lines += [f".save v(vdd) {saves}", ".tran 10n 1.02m 0 1u uic",
              ".control", "run"]
    for label, (name, kind) in probes.items():
        lines.append(f"let {label} = abs(@n.{name}.nsg13_lv_{kind}[ids])")
    lines += ["let pair_p = pair_pa + pair_pb", "let pair_n = pair_na + pair_nb"]
    for label, vector, reference in (("references", "enable", "enable"),
                                     ("pmos", "pair_p", "tail_p"),
                                     ("nmos", "pair_n", "tail_n")):
        lines += [f"let half = {reference}[length({reference}) - 1]/2",
                  f"meas tran t_{label} when {vector}=half rise=1",
                  f"meas tran start_{label} find v(vdd) at=t_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def starts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    print("ramping two buffers at tt, 1.14 V over 1 ms")
    ngspice.run(ramp_deck(), folder, [])
    text = (folder / "run.txt").read_text()
    found = {}
    for label in ("references", "pmos", "nmos"):
        line = next((line for line in text.splitlines()
                     if line.split("=")[0].strip() == f"start_{label}"), None)
        assert line, f"no start_{label} in {folder / 'run.txt'}"
        found[label] = float(line.split("=")[1].split()[0])
    return found


def test_the_references_start_where_sizing_puts_them(starts):
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", VDD)
    hold = sizing.hold_supplies(s, d, sizing.scale(s, d))
    print(f"references start at {starts['references']:.3f} V (sizing "
          f"{hold['references']:.3f} V)")
    assert starts["references"] == pytest.approx(hold["references"], rel=0.03)


def test_the_rail_pairs_start_before_the_references(starts):
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", VDD)
    hold = sizing.hold_supplies(s, d, sizing.scale(s, d))
    estimate = max(hold["pmos pair"], hold["nmos pair"], hold["fold"])
    print(f"pairs take half their tails at {starts['pmos']:.3f} V (pmos, 0.1 VDD) and "
          f"{starts['nmos']:.3f} V (nmos, 0.9 VDD); sizing's start {estimate:.3f} V")
    assert max(starts["pmos"], starts["nmos"]) == pytest.approx(estimate, rel=0.15)
    assert max(starts["pmos"], starts["nmos"]) < starts["references"] - sizing.HOLD_V
