"""rr_opamp class-AB study."""

import pytest

from blocks.rr_opamp.benches import classab_study

NETLIST = """.subckt rr_opamp VDD VSS INP INN OUT
XMIH tlr pb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMIHX tlr pb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMT1 tla tla VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends rr_opamp
"""


def test_without_removes_one_instance():
    found = classab_study.without(NETLIST, "MIH")
    print(found)
    assert "XMIH " not in found
    assert "XMIHX " in found and "XMT1 " in found
    assert found.count("\n") == NETLIST.count("\n") - 1


def test_without_a_missing_device_fails():
    with pytest.raises(classab_study.StudyError, match="XMAB"):
        classab_study.without(NETLIST, "MAB")


def test_every_loop_device_is_in_the_netlist():
    text = classab_study.NETLIST.read_text()
    for device in classab_study.LOOP:
        print(f"removing {device}")
        assert classab_study.without(text, device).count("\n") == text.count("\n") - 1


def test_the_fault_patch_removes_the_same_device():
    patch = (classab_study.ROOT / "tests" / "faults" / "classab_min_removed.patch").read_text()
    print(patch.splitlines()[0])
    assert patch.startswith("Deliberate test bug")
    removed = [line for line in patch.splitlines() if line.startswith("-X")]
    assert [line.split()[0] for line in removed] == ["-XMIH"]
