"""rr_opamp thd bench and its FFT post script."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from blocks.rr_opamp import benches
from blocks.rr_opamp.benches import fft
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "rr_opamp" / "benches"
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
SCRIPT = BENCHES / "fft.py"

# The synthetic record: 0.4 V around 0.6 V with hand-set 2nd and 3rd harmonics
AMPLITUDE, OFFSET = 0.4, 0.6
HD2_DBC, HD3_DBC = -80.0, -90.0
HAND_THD_DB = 10*math.log10(10**(HD2_DBC/10) + 10**(HD3_DBC/10))

# The stand-in: OUT = INP - G (x - c x^3), x = V(INN) - V(INP), with a pole at 1 MHz.
# In the inverting loop x = (u + y)/2, so to first order HD3 = c A^2 / (2 (2 + G)^3):
# -100 dB for G = 98, c = 125, A = 0.4 V. The next order multiplies it by
# 1 + 3.75 G c X^2 / (2 + G), X = A / (2 + G): 0.7 %, or 0.06 dB.
GAIN, CUBIC = 98, 125
FIRST_ORDER = CUBIC*AMPLITUDE**2/(2*(2 + GAIN)**3)
NEXT_ORDER = 3.75*GAIN*CUBIC*(AMPLITUDE/(2 + GAIN))**2/(2 + GAIN)
HAND_HD3_DBC = 20*math.log10(FIRST_ORDER*(1 + NEXT_ORDER))


def synthetic(cycles, points, step=None):
    """Times and values of a coherent record with the hand-set harmonics."""
    step = step or cycles/(fft.FREQUENCY*points)
    times = [1e-5 + n*step for n in range(points)]
    values = []
    for t in times:
        phase = 2*math.pi*fft.FREQUENCY*t
        values.append(OFFSET + AMPLITUDE*math.sin(phase)
                      + AMPLITUDE*10**(HD2_DBC/20)*math.sin(2*phase + 0.7)
                      + AMPLITUDE*10**(HD3_DBC/20)*math.sin(3*phase - 1.9))
    return times, values


def write(folder, times, values, cycles, points=None):
    """A record as the deck writes it: the header, then wrdata's columns."""
    points = len(times) if points is None else points
    lines = [f"cycles {cycles} points {points}"]
    lines += [f" {t:.8e}  {value:.8e} " for t, value in zip(times, values)]
    (folder / fft.RECORD).write_text("\n".join(lines) + "\n")


def post(folder):
    """fft.py as signoff runs it: the system python3 from the project's root."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run(["python3", str(SCRIPT)], cwd=ROOT, env=env, text=True,
                          capture_output=True, timeout=60)
    figures = {name: float(value) for name, value in ngspice.FIGURE.findall(done.stdout)}
    return done, figures


def bench(text, dut):
    """The thd deck as signoff runs it at tt, 1.2 V: its title, the header, its body."""
    title, body = text.split("\n", 1)
    return "\n".join([title, *benches.TT_MODELS, ".param vdd=1.2", dut, body])


# Harmonics of a synthetic record

def test_known_harmonics(tmp_path):
    times, values = synthetic(3, 1024)
    write(tmp_path, times, values, 3)
    done, found = post(tmp_path)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    print(f"hd2 {found['hd2_dbc']:.4f} dBc (hand {HD2_DBC}), "
          f"hd3 {found['hd3_dbc']:.4f} dBc (hand {HD3_DBC})")
    assert found["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.001)
    assert found["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.001)
    for order in range(4, 10):
        assert found[f"hd{order}_dbc"] < -150


def test_thd_against_the_hand_value(tmp_path):
    times, values = synthetic(1, 256)
    write(tmp_path, times, values, 1)
    header, read_times, read_values = fft.read(tmp_path / fft.RECORD)
    cycles = fft.check(header, read_times)
    amplitudes = fft.harmonics(read_values, cycles)
    found = fft.figures(amplitudes)
    print(f"fundamental {amplitudes[1]:.9f} V, thd {found['thd_db']:.4f} dB "
          f"(hand {HAND_THD_DB:.4f})")
    assert amplitudes[1] == pytest.approx(AMPLITUDE, abs=1e-8)
    assert found["thd_db"] == pytest.approx(HAND_THD_DB, abs=0.001)


# Records that are not coherent

INCOHERENT = {
    "cycle count": (dict(cycles=3, points=1024, step=3.1/(fft.FREQUENCY*1024)), "spans"),
    "not whole": (dict(cycles=2.5, points=1024), "not a whole number"),
    "uneven": (dict(cycles=1, points=1024, shift=0.01), "uneven spacing"),
    "not a power of 2": (dict(cycles=1, points=1000), "not a power of 2"),
    "truncated": (dict(cycles=1, points=1024, keep=1000), "holds 1000"),
    "too few points": (dict(cycles=1, points=16), "not harmonic 9"),
}


@pytest.mark.parametrize("case", INCOHERENT, ids=list(INCOHERENT))
def test_an_incoherent_record_is_refused(tmp_path, case):
    settings, message = INCOHERENT[case]
    cycles, points = settings["cycles"], settings["points"]
    times, values = synthetic(cycles, points, settings.get("step"))
    if "shift" in settings:
        times[500] += settings["shift"]*(times[1] - times[0])
    keep = settings.get("keep", points)
    write(tmp_path, times[:keep], values[:keep], cycles, points)
    done, found = post(tmp_path)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert message in done.stderr
    assert str(tmp_path / fft.RECORD) in done.stderr
    assert not found


# Records that are missing or garbled

def test_a_missing_record_fails(tmp_path):
    done, found = post(tmp_path)
    print(f"missing: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert str(tmp_path / fft.RECORD) in done.stderr
    assert not found


def test_an_empty_record_fails(tmp_path):
    (tmp_path / fft.RECORD).write_text("")
    done, found = post(tmp_path)
    print(f"empty: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert f"{tmp_path / fft.RECORD}, line 1" in done.stderr
    assert not found


@pytest.mark.parametrize("line", ["1.2e-05 0.6x", "1.2e-05", "1.2e-05 0.6 0.7", "", "1.2e-05 nan"])
def test_a_garbled_line_fails(tmp_path, line):
    times, values = synthetic(1, 256)
    write(tmp_path, times, values, 1)
    lines = (tmp_path / fft.RECORD).read_text().splitlines()
    lines[6] = line
    (tmp_path / fft.RECORD).write_text("\n".join(lines) + "\n")
    done, found = post(tmp_path)
    print(f"{line!r}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert f"{tmp_path / fft.RECORD}, line 7" in done.stderr
    assert not found


def test_a_garbled_header_fails(tmp_path):
    times, values = synthetic(1, 256)
    write(tmp_path, times, values, 1)
    text = (tmp_path / fft.RECORD).read_text().replace("cycles 1", "cycles one")
    (tmp_path / fft.RECORD).write_text(text)
    done, found = post(tmp_path)
    print(f"header: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert f"{tmp_path / fft.RECORD}, line 1" in done.stderr


# The deck on a stand-in of known distortion

def stand_in():
    lines = [".subckt rr_opamp VDD VSS INP INN OUT",
             f"Bgm INP n i = -{GAIN}m*((v(INN) - v(INP)) - {CUBIC}*(v(INN) - v(INP))"
             "*(v(INN) - v(INP))*(v(INN) - v(INP)))",
             "R1 n INP 1k", "C1 n INP 159.155p", "E1 OUT 0 n 0 1", ".ends rr_opamp"]
    return "\n".join(lines)


def test_the_deck_on_a_cubic_stand_in(tmp_path):
    print(f"running the thd deck on a stand-in of HD3 {HAND_HD3_DBC:.3f} dBc "
          f"({20*math.log10(FIRST_ORDER):.3f} dBc to first order)")
    ngspice.run(bench((BENCHES / "thd.sp").read_text(), stand_in()), tmp_path, [])
    done, found = post(tmp_path)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    assert found["hd3_dbc"] == pytest.approx(HAND_HD3_DBC, abs=0.03)
    assert found["thd_db"] == pytest.approx(HAND_HD3_DBC, abs=0.03)
    assert found["hd2_dbc"] < -150


# The deck on the op-amp against ngspice's own fourier

def with_fourier(text):
    """The thd deck that also runs ngspice's fourier on the transient's last period."""
    line = "  wrdata thd_record.txt vout\n"
    assert line in text
    return text.replace(line, line + "  setplot tran1\n  fourier 10k v(out)\n")


def fourier(log):
    """THD in dB and each harmonic's level in dBc from ngspice's fourier table."""
    text = log.split("Fourier analysis for v(out):", 1)[1]
    thd = float(re.search(r"THD:\s*([-+0-9.eE]+)\s*%", text).group(1))
    found = {"thd_db": 20*math.log10(thd/100)}
    for order, level in re.findall(r"^\s*(\d)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$", text, re.M):
        if int(order) in fft.HARMONICS:
            found[f"hd{order}_dbc"] = 20*math.log10(float(level))
    return found


@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thd")
    print(f"running the thd deck on {NETLIST.name} at tt, 1.2 V")
    start = time.monotonic()
    ngspice.run(bench(with_fourier((BENCHES / "thd.sp").read_text()), f".include {NETLIST}"),
                folder, [])
    wall = time.monotonic() - start
    print(f"one run: {wall:.1f} s wall")
    return folder


def test_the_op_amp_against_fourier(real_run):
    log = (real_run / "run.txt").read_text()
    assert "Transient op" not in log
    done, found = post(real_run)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    theirs = fourier(log)
    for name in ("thd_db", "hd2_dbc", "hd3_dbc"):
        print(f"{name}: fft.py {found[name]:.3f}, fourier {theirs[name]:.3f}")
        assert found[name] == pytest.approx(theirs[name], abs=1.0)
    assert found["thd_db"] <= -60
