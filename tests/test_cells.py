"""Tests over every registered cell.

Each cell: its drawing holds the devices of its schematic with the same nets and
fingers; every port is labelled once on its record's layer; unknown keys, wrong types and
non-finite numbers are refused naming the key; it has drawn sweep cases and a bench module.
"""

import importlib
import math
from pathlib import Path

import pytest

from henlay import cell as cells
from henlay import sweep
from henlay.devices.netlist import Cmim, Mos, Npn
from henlay.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
REGISTRY = cells.cells()
CASES = [case for case in sweep.load_all(sweep.sweep_files(ROOT)) if case.drawn]


def case_id(case):
    return case.name


def test_the_registry_is_not_empty_and_names_match():
    assert REGISTRY
    for name, kind in REGISTRY.items():
        assert kind.name == name


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_drawing_matches_the_schematic(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    _, drawn = kind.layout(params, case.name)
    drawing = {device.name: (device.fingers, device.d, device.g, device.s)
               for device in drawn.devices}
    schematic = {device.name: (device.ng, device.d, device.g, device.s)
                 for device in kind.schematic(params) if isinstance(device, Mos)}
    # An npn or a cap_cmim counts its devices, and its dummies stand in the drawing
    # unnamed.
    schematic.update({device.name: (device.count, device.d, device.g, device.s)
                      for device in kind.schematic(params)
                      if isinstance(device, (Npn, Cmim)) and not device.shorted})
    assert drawing == schematic


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_every_port_is_labelled_once_on_its_layer(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    layout, _ = kind.layout(params, case.name)
    top = layout.top_cell()
    found = []
    for metal in sorted({port.layer for port in kind.ports(params)} | {"Metal1", "Metal2"}):
        index = layout.layer(*LAYERS[metal + ".text"])
        found += [(shape.text.string, metal) for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(found) == sorted((port.name, port.layer) for port in kind.ports(params))


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_every_matched_group_names_schematic_devices(case):
    kind = cells.get(case.cell)
    params = kind.from_dict(dict(case.params))
    names = {device.name for device in kind.schematic(params)}
    groups = kind.groups(params)
    if getattr(kind, "ring", False):
        assert groups == {} and kind.ring_kind(params) in ("substrate", "nwell")
        return
    # A string's groups are its sections, each a list of segments; a plain string has
    # none and is judged by the string rule.
    if getattr(kind, "placement", "centroid") == "string":
        sections = kind.sections(params)
        assert bool(groups) == (len(sections) > 1)
        assert all(set(devices) <= names for devices in sections.values())
        names |= set(sections)
        if not groups:
            return
    # An array of one group has nothing to match; the array rule judges it.
    live = [device for device in kind.schematic(params) if not device.shorted]
    if getattr(kind, "array", False) and len(live) == 1:
        assert groups == {}
        return
    assert groups
    for group, members in groups.items():
        assert len(members) >= 2 and set(members) <= names, group


@pytest.mark.parametrize("name", sorted(REGISTRY))
def test_unknown_keys_wrong_types_and_non_finite_numbers_are_refused(name):
    kind = REGISTRY[name]
    with pytest.raises(ValueError, match="unknown parameter.*colour"):
        kind.from_dict({"colour": 1})
    with pytest.raises(ValueError, match="must be a table"):
        kind.from_dict([1])
    floats = [field for field, hint in kind.Params.__annotations__.items() if hint in (float, "float")]
    for field in floats:
        for bad in (math.inf, math.nan):
            with pytest.raises(ValueError, match=f"{field} = "):
                kind.from_dict({field: bad})
        with pytest.raises(ValueError, match=f"{field} = "):
            kind.from_dict({field: "1"})


@pytest.mark.parametrize("name", sorted(REGISTRY))
def test_every_cell_has_sweep_cases_and_a_bench(name):
    assert [case for case in CASES if case.cell == name], f"{name}: no drawn case"
    assert hasattr(importlib.import_module(f"henlay.benches.{name}"), "config")
