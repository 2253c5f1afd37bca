"""View writer tests."""

import os
import shutil
import subprocess
from pathlib import Path

import dataclasses

import pytest

from henlay import cell as cells
from henlay.cell import Port
from henlay.devices.netlist import Mos, Tie, um, um2
from henlay.views import spice, xschem

DEV = Mos("MR", "sg13_lv_nmos", "IN", "IN", "VSS", "VSS", 1.0, 0.5, 2)
TIE = Tie("TIE", "ptap1", "VSS", "sub!", 11.0, 44.0)
MIRROR = cells.get("mirror_simple")


def changed(**values):
    return dataclasses.replace(DEV, **values)


def test_spice_form_uses_kit_subcircuits_and_total_width():
    text = spice.subckt("c1", ["IN", "VSS"], [DEV])
    assert "XMR IN IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1" in text
    assert text.splitlines()[0] == ".subckt c1 IN VSS" and text.rstrip().endswith(".ends c1")


def test_cdl_form_uses_m_devices():
    text = spice.subckt("c1", ["IN", "VSS"], [DEV], form="cdl")
    assert "MMR IN IN VSS VSS sg13_lv_nmos W=2u L=0.5u ng=2 m=1" in text


def test_header_lines_are_comments():
    text = spice.subckt("c1", ["IN", "VSS"], [DEV], header="made here\n\nline 2")
    assert text.splitlines()[:3] == ["* made here", "*", "* line 2"]


def test_lengths_are_written_exactly():
    assert um(0.135) == "0.135u" and um(10.0) == "10u" and um(2.5) == "2.5u"
    for value in (0, 0.00001, 0.12345):
        with pytest.raises(ValueError, match="cannot be written"):
            um(value)


@pytest.mark.parametrize("name,ports,devs,word", [
    ("", ["A"], [DEV], "subcircuit name"),
    ("1c", ["A"], [DEV], "subcircuit name"),
    ("c", [], [DEV], "no ports"),
    ("c", ["A", "A"], [DEV], "repeated"),
    ("c", ["A B"], [DEV], "port"),
    ("c", ["A"], [], "no devices"),
    ("c", ["A"], [{"name": "MR"}], "not a device record"),
    ("c", ["A"], [changed(model="nfet")], "unknown model"),
    ("c", ["A"], [changed(ng=0)], "ng"),
    ("c", ["A"], [changed(ng=2.0)], "ng"),
    ("c", ["A"], [changed(w=-1.0)], "w ="),
    ("c", ["A"], [changed(w=float("nan"))], "w ="),
    ("c", ["A"], [changed(d="a b")], "d ="),
    ("c", ["A"], [DEV, DEV], "repeated"),
])
def test_spice_writer_refuses_bad_input(name, ports, devs, word):
    with pytest.raises(ValueError, match=word):
        spice.subckt(name, ports, devs)


def test_a_tie_is_a_cdl_line_and_no_spice_line():
    assert "RTIE VSS sub! ptap1 A=11p P=44u" in spice.subckt("r", ["VSS"], [TIE], form="cdl")
    text = spice.subckt("r", ["VSS"], [TIE], empty=True)
    assert text.splitlines() == [".subckt r VSS", ".ends r"]
    with pytest.raises(ValueError, match="no devices"):
        spice.subckt("r", ["VSS"], [TIE])
    with pytest.raises(ValueError, match="no SPICE line"):
        TIE.line("spice")
    text = spice.subckt("c1", ["IN", "VSS"], [DEV, TIE])
    assert "XMR" in text and "RTIE" not in text


def test_areas_are_written_exactly():
    assert um2(11.0) == "11p" and um2(7.0821) == "7.0821p" and um2(0.000025) == "0.000025p"
    for value in (0, -1.0, 0.0000001, float("inf"), True):
        with pytest.raises(ValueError, match="cannot be written"):
            um2(value)


@pytest.mark.parametrize("values,word", [
    ({"model": "ptap"}, "unknown model"),
    ({"tie": "V SS"}, "tie ="),
    ({"well": "sub!!"}, "well ="),
    ({"a": 0.0}, "a ="),
    ({"p": float("nan")}, "p ="),
    ({"a": "11"}, "a ="),
    ({"name": "1"}, "not a SPICE name"),
])
def test_a_bad_tie_is_refused(values, word):
    with pytest.raises(ValueError, match=word):
        spice.subckt("r", ["VSS"], [dataclasses.replace(TIE, **values)], form="cdl")


def test_spice_writer_refuses_unknown_form():
    with pytest.raises(ValueError, match="form"):
        spice.subckt("c", ["A"], [DEV], form="spectre")


def test_read_ports():
    assert spice.read_ports("* x\n.subckt rr_opamp VDD VSS INP INN OUT\n.ends\n") == \
        ("rr_opamp", ["VDD", "VSS", "INP", "INN", "OUT"])
    with pytest.raises(ValueError, match="no .subckt"):
        spice.read_ports("* nothing here\n")


PORTS = [Port("IN", "in", "Metal2"), Port("OUT", "out", "Metal2"),
         Port("VDD", "power", "Metal1"), Port("VSS", "ground", "Metal1")]


def pin_ends(text):
    """Pin name -> centre of its pin box."""
    ends = {}
    for line in text.splitlines():
        if line.startswith("B 5"):
            x0, y0, x1, y1 = (float(v) for v in line.split()[2:6])
            ends[line.split("name=")[1].split()[0]] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return ends


def test_symbol_pins_follow_the_port_order():
    text = xschem.symbol("m1", PORTS)
    pins = [ln.split("name=")[1].split()[0] for ln in text.splitlines() if ln.startswith("B 5")]
    assert pins == ["IN", "OUT", "VDD", "VSS"]
    assert "type=subcircuit" in text and "../spice/m1.spice" in text


def test_symbol_sides_follow_the_direction_not_the_name():
    # A supply named like a signal and a signal named like a supply.
    ports = [Port("VDD", "in", "Metal2"), Port("IN", "power", "Metal1"),
             Port("A", "out", "Metal2"), Port("B", "ground", "Metal1")]
    ends = pin_ends(xschem.symbol("m1", ports))
    assert ends["VDD"][0] < 0 and ends["A"][0] > 0
    assert ends["IN"][1] < 0 and ends["B"][1] > 0


@pytest.mark.parametrize("name,ports", [
    ("", PORTS), ("m", []), ("m", PORTS[:1] * 2), ("m", [Port("A-B", "in", "Metal2")]),
    ("m", ["IN"]), ("m", [Port("A", "sideways", "Metal2")])])
def test_symbol_writer_refuses_bad_input(name, ports):
    with pytest.raises(ValueError):
        xschem.symbol(name, ports)


def _xschem_devices():
    """Folder of xschem's own devices library (lab_pin.sym), next to its binary."""
    exe = shutil.which("xschem")
    assert exe, "xschem is not on PATH"
    lib = Path(exe).resolve().parents[1] / "share" / "xschem" / "xschem_library" / "devices"
    assert (lib / "lab_pin.sym").is_file(), f"no lab_pin.sym in {lib}"
    return lib


def test_xschem_loads_the_symbol_and_netlists_its_subcircuit(tmp_path):
    p = MIRROR.Params(type="pmos", units=1, ratio=2)
    ports = MIRROR.ports(p)
    names = [port.name for port in ports]
    name = "mirror_simple_t"
    (tmp_path / "views" / "spice").mkdir(parents=True)
    (tmp_path / "views" / "xschem").mkdir(parents=True)
    sub = tmp_path / "views" / "spice" / f"{name}.spice"
    sub.write_text(spice.subckt(name, names, MIRROR.schematic(p)))
    (tmp_path / "views" / "xschem" / f"{name}.sym").write_text(xschem.symbol(name, ports))
    # Pin ends as the writer places them: IN left, OUT right, VDD top, VSS bottom.
    sch = tmp_path / "top.sch"
    sch.write_text("\n".join([
        "v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
        f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}",
        "C {lab_pin.sym} -140 -20 0 0 {name=l1 lab=A}",
        "C {lab_pin.sym} 140 -20 0 1 {name=l2 lab=B}",
        "C {lab_pin.sym} 0 -60 0 0 {name=l3 lab=P}",
        "C {lab_pin.sym} 0 60 0 0 {name=l4 lab=G}", ""]))
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    libs = f"{tmp_path / 'views' / 'xschem'}:{_xschem_devices()}"
    out = tmp_path / "net"
    out.mkdir()
    # xschem's batch exit status is no verdict (10 on a clean netlist here): the test
    # judges the netlist it writes.
    subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--tcl",
                    f"set XSCHEM_LIBRARY_PATH {libs}; set undo_type memory",
                    "-o", str(out), "-N", "top.spice", str(sch)],
                   cwd=tmp_path, env=env, capture_output=True, timeout=120)
    net = (out / "top.spice").read_text()
    assert f"x1 A B P G {name}" in net
    # The netlist holds the subcircuit itself and names no path.
    assert sub.read_text().strip() in net and ".include" not in net
    assert spice.read_ports(sub.read_text()) == (name, names)
