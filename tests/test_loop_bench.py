"""rr_opamp loop bench tests."""

import cmath
import math
import re
from pathlib import Path

import pytest

from blocks.rr_opamp import sizing
from blocks.rr_opamp import benches
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "rr_opamp" / "benches"
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
SHARES = (0.15, 0.5, 0.85)


# The points where sizing's loop is held against the bench: MOS and HBT corners, supply.
POINTS = (("tt", "typ", 1.2), ("ss", "wcs", 1.14))


def header(vdd=1.2, rl="10k", mos="tt", hbt="typ"):
    """The kit's models at a corner and the block's netlist, as signoff sets them."""
    models = [line.replace("mos_tt", f"mos_{mos}").replace("hbt_typ", f"hbt_{hbt}")
              for line in benches.TT_MODELS]
    return "\n".join([*models, f".param vdd={vdd} rl={rl}", f".include {NETLIST}"])


def bench(text, vdd=1.2, mos="tt", hbt="typ"):
    """A bench deck as signoff runs it: its title, the header, then its body."""
    title, body = text.split("\n", 1)
    return "\n".join([title, header(vdd, mos=mos, hbt=hbt), body.replace("$ROOT", str(ROOT))])


def broken_loop():
    """The buffer opened for ac at INN: a 1 GH inductor carries the dc feedback from OUT
    and a 1 F capacitor feeds the ac source into INN; T = -v(OUT) / v(INN). Both are
    elements of this test, never of the block."""
    lines = ["rr_opamp broken-loop ac run", header(), "Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}"]
    for index, share in enumerate(SHARES, start=1):
        lines += [f"Vcm{index} cm{index} 0 {{{share}*vdd}}",
                  f"Xv{index} vdd 0 cm{index} inn{index} out{index} rr_opamp",
                  f"L{index} out{index} inn{index} 1e9",
                  f"C{index} inn{index} ac{index} 1",
                  f"Vac{index} ac{index} 0 dc 0 ac 1",
                  f"RL{index} out{index} mid {{rl}}", f"CL{index} out{index} 0 5p"]
    lines += [".control", "optran 1 1 1 0 0 0", "ac dec 40 0.1 1g"]
    for index in (1, 2, 3):
        lines += [f"let t = -v(out{index})/v(inn{index})", "let tdb = db(t)",
                  "let tph = 180/pi*cph(t)"]
        if index == 2:
            lines += ["meas ac gain_db find tdb at=0.1"]
        lines += ["meas ac ugf_hz when tdb=0 fall=1", "meas ac phase_deg find tph at=ugf_hz",
                  "let ugf_mhz = ugf_hz/1e6", "let pm_deg = 180 + phase_deg",
                  "print ugf_mhz pm_deg"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def with_turn(text):
    """The loop bench with the frequency where each loop gain's phase reaches -135 deg
    printed as turn_mhz, the p2 of a two-pole loop (a reading of this test only)."""
    lines = []
    for index in (1, 2, 3):
        lines += [f"meas ac turn_hz when tph{index}=-135", "let turn_mhz = turn_hz/1e6",
                  "print turn_mhz"]
    return text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    print("running the loop bench and the broken-loop ac run at tt, 1.2 V")
    probe = ngspice.run(bench(with_turn((BENCHES / "loop.sp").read_text())), folder / "probe",
                        ["gain_db", "ugf_mhz", "pm_deg", "crossings", "turn_mhz"])
    opened = ngspice.run(broken_loop(), folder / "opened", ["gain_db", "ugf_mhz", "pm_deg"])
    for name, log in (("probe", folder / "probe" / "run.txt"),
                      ("opened", folder / "opened" / "run.txt")):
        assert "Transient op" not in log.read_text(), f"{name}: transient operating point"
    return probe, opened


def test_probe_against_the_broken_loop(runs):
    probe, opened = runs
    print(f"gain: probe {probe['gain_db'][0]:.2f} dB, broken loop {opened['gain_db'][0]:.2f} dB")
    assert probe["gain_db"][0] == pytest.approx(opened["gain_db"][0], abs=1.0)
    for index, share in enumerate(SHARES):
        ugf = (probe["ugf_mhz"][index], opened["ugf_mhz"][index])
        pm = (probe["pm_deg"][index], opened["pm_deg"][index])
        print(f"{share} VDD: UGF {ugf[0]:.3f} / {ugf[1]:.3f} MHz, PM {pm[0]:.2f} / "
              f"{pm[1]:.2f} deg (probe / broken loop)")
        assert ugf[0] == pytest.approx(ugf[1], rel=0.05)
        assert pm[0] == pytest.approx(pm[1], rel=0.05)
    assert probe["crossings"] == [1.0, 1.0, 1.0]


# The sizing's loop against the bench (review table, OA-9)

@pytest.fixture(scope="module", params=POINTS, ids=lambda point: f"{point[0]}_{point[1]}")
def compared(request, tmp_path_factory):
    mos, hbt, vdd = request.param
    folder = tmp_path_factory.mktemp(f"turn_{mos}")
    print(f"running the loop bench at mos_{mos}, hbt_{hbt}, {vdd} V")
    probe = ngspice.run(bench(with_turn((BENCHES / "loop.sp").read_text()), vdd, mos, hbt),
                        folder, ["ugf_mhz", "pm_deg", "turn_mhz"])
    s = sizing.Sizes()
    d = sizing.Devices(mos, hbt, vdd)
    f = sizing.corner_figures(s, d)
    return request.param, probe, [sizing.loop_estimate(s, d, f, share) for share in SHARES]


# Points where sizing's UGF is a listed miss of signoff/pending (henlay:sizing:loop_ugf)
UGF_MISSES = {(("tt", "typ", 1.2), 0.85)}


def test_sizing_loop_against_the_bench(compared):
    point, probe, estimates = compared
    listed = re.search(r"^henlay:sizing:loop_ugf\s", (ROOT / "signoff" / "pending").read_text(),
                       re.M)
    for index, share in enumerate(SHARES):
        loop = estimates[index]
        error = loop["ugf"] / probe["ugf_mhz"][index] - 1
        print(f"{point} {share} VDD: UGF {loop['ugf']:.2f} MHz (bench "
              f"{probe['ugf_mhz'][index]:.2f}, {100 * error:+.1f} %), PM {loop['pm']:.1f} deg "
              f"(bench {probe['pm_deg'][index]:.1f})")
        if listed and (point, share) in UGF_MISSES:
            print("  listed miss: henlay:sizing:loop_ugf")
            assert abs(error) > 0.2, "the UGF now agrees: remove the pending row"
        else:
            assert abs(error) <= 0.2
        assert loop["pm"] == pytest.approx(probe["pm_deg"][index], abs=6.0)


def test_sizing_turn_point_against_the_bench(compared):
    """The -135 deg point within 30 % of the bench's at each common mode."""
    point, probe, estimates = compared
    for index, share in enumerate(SHARES):
        turn = estimates[index]["turn"]
        error = turn / probe["turn_mhz"][index] - 1
        print(f"{point} {share} VDD: -135 deg at {turn:.1f} MHz (bench "
              f"{probe['turn_mhz'][index]:.1f}), {100 * error:+.0f} %; from the poles alone "
              f"{estimates[index]['turn_poles']:.1f} MHz")
        assert abs(error) <= 0.3


def test_no_bench_carries_a_nodeset():
    # Under uic ngspice takes nodesets as the transient's first point (OA-10), and the
    # block finds its operating point without them (DR-26)
    decks = sorted(BENCHES.rglob("*.sp"))
    assert len(decks) >= 6
    for path in decks:
        text = re.sub(r"^\*.*$", "", path.read_text(), flags=re.M)
        print(f"{path.name}: {'a nodeset' if 'nodeset' in text.lower() else 'no nodeset'}")
        assert "nodeset" not in text.lower(), path.name


# The bench's reading against a linear model of known loop gain

GM, R1, P1_HZ, P2_HZ = 1e-3, 1e7, 1e3, 20e6
ROUT, RL, CL = 100.0, 1e4, 5e-12


def model(resonant):
    """A stand-in rr_opamp of two poles (A0 = 80 dB, p1 = 1 kHz, p2 = 20 MHz), or with a
    resonance of Q = 20 at 50 MHz in place of p2, which lifts the loop gain over 1 again.
    The output has 100 Ohm, which with RL and CL adds a third pole near 320 MHz; INN
    carries 100 fF, as a gate would, so that the injections see a current there."""
    c1 = 1 / (2 * math.pi * R1 * P1_HZ)
    lines = [".subckt rr_opamp VDD VSS INP INN OUT",
             f"G1 VSS n1 INP INN {GM}", f"R1 n1 VSS {R1}", f"C1 n1 VSS {c1}",
             "CIN INN VSS 100f",
             "E2 n2 VSS n1 VSS 1"]
    if resonant:
        lines += ["R2 n2 n4 159.15", "L2 n4 n3 10.132u", "C2 n3 VSS 1p"]
    else:
        lines += ["R2 n2 n3 1k", f"C2 n3 VSS {1 / (2 * math.pi * 1e3 * P2_HZ)}"]
    lines += ["E3 n5 VSS n3 VSS 1", f"RO n5 OUT {ROUT}", ".ends rr_opamp"]
    return "\n".join(lines)


def model_bench(resonant):
    return stand_in_bench(model(resonant))


def stand_in_bench(subcircuit, rl="10k"):
    """The loop bench with a stand-in rr_opamp in place of the block's netlist."""
    title, body = (BENCHES / "loop.sp").read_text().split("\n", 1)
    head = header(rl=rl).replace(f".include {NETLIST}", subcircuit)
    return "\n".join([title, head, body])


def unity_crossing(loop):
    """The frequency where |T| = 1, by bisection in log f between 100 kHz and 1 GHz."""
    low, high = 1e5, 1e9
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def hold_to_hand(found, gain, ugf, pm):
    """The bench's figures at every common mode against the hand figures."""
    print(f"gain {found['gain_db'][0]:.3f} dB (hand {gain:.3f}), UGF {found['ugf_mhz']} MHz "
          f"(hand {ugf / 1e6:.4f}), PM {found['pm_deg']} deg (hand {pm:.3f})")
    assert found["gain_db"][0] == pytest.approx(gain, abs=0.01)
    for value in found["ugf_mhz"]:
        assert value == pytest.approx(ugf / 1e6, rel=0.005)
    for value in found["pm_deg"]:
        assert value == pytest.approx(pm, abs=0.3)


def test_two_pole_loop_against_a_hand_calculation(tmp_path):
    found = ngspice.run(model_bench(False), tmp_path, ["gain_db", "ugf_mhz", "pm_deg"])

    # Find the crossing, then read the phase there
    a0 = GM * R1 * RL / (RL + ROUT)
    p3 = 1 / (2 * math.pi * (ROUT * RL / (ROUT + RL)) * CL)

    def loop(f):
        return a0 / ((1 + 1j * f / P1_HZ) * (1 + 1j * f / P2_HZ) * (1 + 1j * f / p3))
    ugf = unity_crossing(loop)
    pm = 180 - sum(math.degrees(math.atan(ugf / pole)) for pole in (P1_HZ, P2_HZ, p3))
    hold_to_hand(found, 20 * math.log10(abs(loop(0.1))), ugf, pm)


def test_a_second_unity_crossing_fails_the_phase_margin(tmp_path):
    found = ngspice.run(model_bench(True), tmp_path, ["pm_deg", "crossings"])
    print(f"resonant loop: crossings {found['crossings']}, pm_deg {found['pm_deg']}")
    assert all(count >= 3 for count in found["crossings"])
    assert found["pm_deg"] == [0.0, 0.0, 0.0]


# The bench's reading of a loop loaded on both sides of the break

GM_STAGE, R_STAGE, C_INNER, C_OUT = 1e-3, 1e4, 10e-12, 1e-12
R_INN, C_INN = 1e4, 0.5e-12


def loaded_model():
    """A stand-in rr_opamp of two 1 mS stages whose INN draws current through 10 kOhm and
    0.5 pF, so that the current injection splits between both sides at every frequency."""
    return "\n".join([
        ".subckt rr_opamp VDD VSS INP INN OUT",
        f"G1 VSS n1 INP INN {GM_STAGE}", f"R1 n1 VSS {R_STAGE}", f"C1 n1 VSS {C_INNER}",
        f"G2 VSS OUT n1 VSS {GM_STAGE}", f"R2 OUT VSS {R_STAGE}", f"C2 OUT VSS {C_OUT}",
        f"RIN INN VSS {R_INN}", f"CIN INN VSS {C_INN}",
        ".ends rr_opamp"])


def loaded_loop(f, rl):
    """The exact loop gain of the loaded stand-in in the bench: INN's load and the bench's
    RL and CL all sit on OUT once the loop is closed."""
    s = 2j * math.pi * f
    inner = R_STAGE / (1 + s * R_STAGE * C_INNER)
    out = 1 / (1 / R_STAGE + 1 / rl + 1 / R_INN + s * (C_OUT + CL + C_INN))
    return GM_STAGE * inner * GM_STAGE * out


@pytest.mark.parametrize("rl", ["10k", "1e12"])
def test_loop_loaded_on_both_sides_against_a_hand_calculation(tmp_path, rl):
    found = ngspice.run(stand_in_bench(loaded_model(), rl), tmp_path,
                        ["gain_db", "ugf_mhz", "pm_deg"])

    # Find the crossing, then read the phase there
    load = float(rl.replace("k", "e3"))
    ugf = unity_crossing(lambda f: loaded_loop(f, load))
    pm = 180 + math.degrees(cmath.phase(loaded_loop(ugf, load)))
    print(f"RL {rl}")
    hold_to_hand(found, 20 * math.log10(abs(loaded_loop(0.1, load))), ugf, pm)
