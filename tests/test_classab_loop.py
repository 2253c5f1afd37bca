"""rr_opamp class-AB loop against the schematic."""

from pathlib import Path

import pytest

from blocks.rr_opamp import benches, sizing
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
VDD = 1.14
BUFFER = ["Vdd vdd 0 {vdd}", "Vin inp 0 {vdd/2}", "Vmid mid 0 {vdd/2}",
          "Xdut vdd 0 inp out out rr_opamp", "RL out mid 10k", "CL out 0 5p"]


def variant(tmp_path, name, change):
    """A copy of the block's netlist, changed by the test alone."""
    path = tmp_path / f"{name}.spice"
    path.write_text(change(NETLIST.read_text()))
    return path


def broken(text):
    # Move both feeds' gates to tcg and drive it 1 V ac over tcd
    for device, drain in (("XMVNS", "vbn"), ("XMCX", "tcn")):
        old = f"{device} {drain} tcd VDD VDD"
        assert old in text, old
        text = text.replace(old, f"{device} {drain} tcg VDD VDD")
    return text.replace("XMPO OUT pg", "Vbreak tcg tcd dc 0 ac 1\nXMPO OUT pg", 1)


def stepped(text):
    # Step 2 nA into tcd at 1 us
    return text.replace("XMPO OUT pg",
                        "Istep 0 tcd dc 0 pulse(0 2n 1u 1n 1n 20u 40u)\nXMPO OUT pg", 1)


def deck(title, netlist, control):
    return "\n".join([title, *benches.TT_MODELS, f".param vdd={VDD}", f".include {netlist}",
                      *BUFFER, ".control", "optran 1 1 1 0 0 0", *control, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def nodal():
    s = sizing.Sizes()
    d = sizing.Devices("tt", "typ", VDD)
    return sizing.loop_nodal(s, d, sizing.corner_figures(s, d), 0.5)


def test_loop_gain_against_voltage_injection(tmp_path, nodal):
    # Take the gain at 1 kHz, where the gates that load tcd draw nothing
    netlist = variant(tmp_path, "broken", broken)
    found = ngspice.run(deck("rr_opamp class-AB loop by injection", netlist,
                             ["ac lin 1 1k 1k", "let t = -v(xdut.tcd)/v(xdut.tcg)",
                              "let gain_db = db(t)", "print gain_db"]),
                        tmp_path / "ac", ["gain_db"])
    print(f"class-AB loop gain at tt, {VDD} V: injection {found['gain_db'][0]:.2f} dB, "
          f"nodal {nodal['class_ab_gain_db']:.2f} dB")
    assert nodal["class_ab_gain_db"] == pytest.approx(found["gain_db"][0], abs=3.0)


def test_phase_margin_against_a_step(tmp_path, nodal):
    # Take a second-order loop: 60 deg of phase margin overshoots by about 9 %
    netlist = variant(tmp_path, "stepped", stepped)
    control = ["tran 1n 12u 0 2n",
               "meas tran before avg v(xdut.tcd) from=0.5u to=0.99u",
               "meas tran after avg v(xdut.tcd) from=8u to=11.9u",
               "meas tran peak max v(xdut.tcd) from=1u to=11.9u",
               "let overshoot_pct = 100*(peak - after)/(after - before)",
               "print overshoot_pct"]
    found = ngspice.run(deck("rr_opamp class-AB loop step", netlist, control),
                        tmp_path / "step", ["overshoot_pct"])
    print(f"tcd overshoot {found['overshoot_pct'][0]:.2f} %, nodal phase margin "
          f"{nodal['class_ab_pm']:.1f} deg")
    assert nodal["class_ab_pm"] >= 60
    assert 0 <= found["overshoot_pct"][0] < 9
