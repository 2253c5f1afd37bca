"""rr_opamp schematic and netlist tests."""

import re
from pathlib import Path

import pytest

from blocks.rr_opamp import netlist, schematic

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "views" / "spice" / "rr_opamp.spice"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"


def block_lines(text):
    """The element lines of the rr_opamp subcircuit."""
    body = text.split(".subckt rr_opamp", 1)[1].split(".ends", 1)[0]
    return [line for line in body.splitlines()[1:] if line.strip() and line[0] not in "*.+"]


# The committed netlist

def test_first_subckt_is_the_block_with_its_ports():
    text = COMMITTED.read_text()
    first = re.search(r"^\.subckt .*$", text, re.M).group(0)
    print(first)
    assert first == ".subckt rr_opamp VDD VSS INP INN OUT"
    netlist.check(text)


def test_every_instance_is_defined_and_no_element_is_ideal():
    text = COMMITTED.read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2"}
    lines = block_lines(text)
    print(f"{len(lines)} instances in rr_opamp, {len(defined) - 1} own subcircuits")
    for line in lines:
        assert line[0] in "xX", f"an element that is not an instance: {line}"
        model = [word for word in line.split() if "=" not in word][-1]
        assert model in defined | kit, line
        if model in defined:
            assert not re.search(r"\bm=", line, re.I), line


def test_a_fresh_netlist_is_the_committed_one(tmp_path):
    print("netlisting the schematic with xschem against the committed symbols")
    path = netlist.run(ROOT, tmp_path)
    assert path.read_text() == COMMITTED.read_text(), "run make views"


# Faults the netlist check must find

GOOD = """* rr_opamp
.subckt rr_opamp VDD VSS INP INN OUT
XM1 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XP INN INP a b c VSS rr_opamp_input_n
.ends
.subckt rr_opamp_input_n GA GB DA DB S VSS
.ends
"""


@pytest.mark.parametrize("case, text, words", [
    ("ports in another order", GOOD.replace("INP INN OUT", "INN INP OUT", 1), "first .subckt"),
    ("another block first", GOOD.replace(".subckt rr_opamp VDD", ".subckt opamp VDD", 1),
     "first .subckt"),
    ("no subcircuit", "* nothing\n", "no .subckt line"),
    ("an undefined subcircuit", GOOD.replace("rr_opamp_input_n\n.ends", "rr_opamp_input_x\n.ends", 1),
     "rr_opamp_input_x, which the netlist does not define"),
    ("a multiplied own instance", GOOD.replace("rr_opamp_input_n\n.ends", "rr_opamp_input_n m=2\n.ends", 1),
     "carries m="),
])
def test_check_finds(case, text, words):
    netlist.check(GOOD)
    with pytest.raises(netlist.NetlistError, match=re.escape(words)) as error:
        netlist.check(text)
    print(f"{case}: {error.value}")


def test_run_fails_without_its_inputs(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.run(ROOT, tmp_path, schematic=tmp_path / "none.sch")
    with pytest.raises(netlist.NetlistError, match="no symbols"):
        netlist.run(tmp_path / "empty", tmp_path)


# The schematic writer

def part(name, **pins):
    return schematic.Part(name, NMOS, pins or {"D": "d", "G": "g", "S": "s", "B": "VSS"},
                          {"w": "1u", "l": "1u"})


def test_writer_places_a_label_on_every_pin():
    symbols = {NMOS: schematic.kit_symbol(NMOS)}
    pins = schematic.pins_of(symbols[NMOS], NMOS)
    text = schematic.write([part("M1"), part("M2")], symbols, "test: generated")
    print(f"kit nmos pins {sorted(pins)}")
    assert text.splitlines()[1] == "* test: generated"
    assert len(re.findall(r"lab_pin\.sym", text)) == 2 * len(pins)
    assert sorted(set(pins)) == ["B", "D", "G", "S"]


@pytest.mark.parametrize("case, parts, words", [
    ("a repeated name", [part("M1"), part("M1")], "repeated"),
    ("a pin without a net", [part("M1", D="d", G="g", S="s")], "have no net"),
    ("a net on no pin", [part("M1", D="d", G="g", S="s", B="VSS", X="x")], "are not its pins"),
    ("an unknown symbol", [schematic.Part("M1", "none.sym", {})], "no text for symbol"),
])
def test_writer_refuses(case, parts, words):
    symbols = {NMOS: schematic.kit_symbol(NMOS)}
    with pytest.raises(ValueError, match=words) as error:
        schematic.write(parts, symbols, "test")
    print(f"{case}: {error.value}")


def test_a_missing_kit_symbol_fails():
    with pytest.raises(RuntimeError, match="cannot read the kit's symbol"):
        schematic.kit_symbol("sg13g2_pr/nokit.sym")
