"""rr_opamp startup and interlock bench tests."""

import re
from pathlib import Path

import pytest

from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "rr_opamp" / "benches"
OFFSET_V = 2e-3


def standin(share_n, share_p):
    """A stand-in rr_opamp: an ideal buffer 2 mV above its input, and kit devices under
    the names the benches probe: a reference pmos and two tails biased at fixed shares
    of VDD, and two switches whose gates sit share_n of VDD above VSS and share_p of VDD
    below VDD. Every current rises with VDD, so the largest current both switches carry
    at once is the lesser of their currents at the end of the ramp."""
    return "\n".join([
        ".subckt rr_opamp VDD VSS INP INN OUT",
        "EB OUT VSS INP2 VSS 1", f"VOS INP2 INP {OFFSET_V}",
        "CIN INN VSS 100f",
        "EGR gr VSS VDD VSS 0.6", "XMB3 VSS gr VDD VDD sg13_lv_pmos w=2u l=1u ng=1",
        "EGT gt VSS VDD VSS 0.45", "XMNT VDD gt VSS VSS sg13_lv_nmos w=2u l=1u ng=1",
        "EGP gp VSS VDD VSS 0.55", "XMPT VSS gp VDD VDD sg13_lv_pmos w=2u l=1u ng=1",
        f"EGN gn VSS VDD VSS {share_n}", "XMSWN VDD gn VSS VSS sg13_lv_nmos w=2u l=1u ng=1",
        f"EGS gs VSS VDD VSS {1 - share_p}",
        "XMSWP VSS gs VDD VDD sg13_lv_pmos w=2u l=1u ng=1",
        ".ends rr_opamp"])


def bench(name, model, params):
    title, body = (BENCHES / name).read_text().split("\n", 1)
    head = "\n".join([".lib cornerMOSlv.lib mos_tt", ".temp 27", params, model])
    return "\n".join([title, head, body])


def measured(path, names):
    """Figures of meas lines, which carry "at=" after the value."""
    text = path.read_text()
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        assert values, f"{path}: no {name}"
        found[name] = [float(value) for value in values]
    return found


def currents(model, tmp_path):
    """A second simulation: the stand-in's device currents at 1.2 V by .op."""
    deck = "\n".join(["stand-in currents", ".lib cornerMOSlv.lib mos_tt", ".temp 27", model,
                      "Vdd vdd 0 1.2", "Xdut vdd 0 0 inn out rr_opamp", ".control", "op"]
                     + [f"let {name} = abs(@n.xdut.x{name}.nsg13_lv_{kind}[ids])"
                        for name, kind in (("mb3", "pmos"), ("mnt", "nmos"), ("mpt", "pmos"),
                                           ("mswn", "nmos"), ("mswp", "pmos"))]
                     + ["print mb3 mnt mpt mswn mswp", ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path, ["mb3", "mswn", "mswp"])
    return {name: values[0] for name, values in found.items()}


def test_startup_figures_against_an_operating_point(tmp_path):
    model = standin(0.4, 0.4)
    found = ngspice.run(bench("startup.sp", model, ".param vdd=1.2 tramp=1u"),
                        tmp_path / "startup", ["vout_dev_mv", "idd_dev_pct"])
    print(f"vout_dev {found['vout_dev_mv']} mV against {1e3 * OFFSET_V} mV")
    assert found["vout_dev_mv"] == pytest.approx([1e3 * OFFSET_V] * 3, abs=1e-3)
    assert len(found["idd_dev_pct"]) == 3
    assert max(abs(value) for value in found["idd_dev_pct"]) < 0.01


@pytest.mark.parametrize("share_n, share_p", [(0.35, 0.45), (0.45, 0.35)])
def test_startup_currents_against_an_operating_point(tmp_path, share_n, share_p):
    model = standin(share_n, share_p)
    op = currents(model, tmp_path / "op")
    found = ngspice.run(bench("schematic/startup_currents.sp", model,
                              ".param vdd=1.2 tramp=1u"),
                        tmp_path / "startup", ["iref_ua", "tail_dev_pct", "wrong_switch_ua"])
    print(f"iref {found['iref_ua']} uA against {1e6 * op['mb3']:.4f} uA by .op")
    assert found["iref_ua"] == pytest.approx([1e6 * op["mb3"]] * 3, rel=1e-3)
    assert len(found["tail_dev_pct"]) == 6
    assert max(abs(value) for value in found["tail_dev_pct"]) < 0.01

    # Take the pmos switch at 0.1 VDD, the lesser at 0.5 VDD and the nmos switch at 0.9
    # VDD; the stand-in's currents rise with VDD, so each peaks at the end of the ramp
    switch_n, switch_p = 1e6 * op["mswn"], 1e6 * op["mswp"]
    print(f"switches {switch_n:.4f} and {switch_p:.4f} uA at 1.2 V; wrong_switch_ua "
          f"{found['wrong_switch_ua']}")
    assert switch_n != pytest.approx(switch_p, rel=0.2)
    assert found["wrong_switch_ua"] == pytest.approx(
        [switch_p, min(switch_n, switch_p), switch_n], rel=2e-3)


@pytest.mark.parametrize("share_n, share_p", [(0.35, 0.45), (0.45, 0.35)])
def test_interlock_takes_the_lesser_switch_in_both_orders(tmp_path, share_n, share_p):
    model = standin(share_n, share_p)
    op = currents(model, tmp_path / "op")
    ngspice.run(bench("schematic/interlock.sp", model, ".param vdd=1.2"), tmp_path / "ramp",
                ["peak_vdd"])
    found = measured(tmp_path / "ramp" / "run.txt", ["interlock_ua", "peak_vdd"])
    lesser = 1e6 * min(op["mswn"], op["mswp"])
    print(f"switches {1e6 * op['mswn']:.4f} and {1e6 * op['mswp']:.4f} uA at 1.2 V; bench "
          f"{found['interlock_ua']} uA at VDD {found['peak_vdd']} V")
    assert op["mswn"] != pytest.approx(op["mswp"], rel=0.2)
    assert found["interlock_ua"] == pytest.approx([lesser] * 3, rel=1e-3)
    assert found["peak_vdd"] == pytest.approx([1.2] * 3, abs=1e-3)
