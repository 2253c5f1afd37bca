"""Matched-group centroid check.

    python -m henlay.check.placement [SWEEP ...] --build build [--pending signoff/pending]

Reads BUILD/gds/NAME.gds (from henlay.build) for every drawn case and extracts its MOS
fingers with klayout.db's LayoutToNetlist, one device a gate polygon. Each finger is
named by its labelled nets: a schematic device of the cell matches on its gate net and
its drain and source nets in either order. A finger with gate, drain and source on one
net is a shorted dummy and belongs to no device. For every matched group of the cell,
the area-weighted centroid of each member's gate area (GatPoly & Activ) must equal the
first member's within one grid step, in x and in y. A case listed as a miss
(henlay:placement:...) may fail, and must not pass.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from henlay import cell as cells
from henlay import sweep
from henlay.tech import GRID_NM, LAYERS

# A centroid this far (nm) from the first member's, in x or in y, still counts as equal.
TOLERANCE_NM = GRID_NM


class Unreadable(ValueError):
    """A layout that cannot be judged: missing, empty, garbled or without one top cell."""


@dataclass
class Finger:
    """One extracted MOS finger: its nets and the moments of its gate area (nm)."""
    kind: str                  # "NMOS" or "PMOS"
    gate: str
    drain: str
    source: str
    area2: int                 # twice the gate area, nm2
    mx: int                    # 6 x area x centroid x, nm3
    my: int                    # 6 x area x centroid y, nm3

    @property
    def shorted(self) -> bool:
        return self.gate == self.drain == self.source

    @property
    def centre(self) -> tuple:
        return centroid([self])


@dataclass
class Report:
    """The verdict on one layout: faults, notes, and each group's member centroids."""
    name: str
    faults: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)    # group -> member -> (x, y) in nm
    fingers: dict = field(default_factory=dict)      # schematic device -> [Finger]
    dummies: int = 0                                  # shorted fingers

    @property
    def ok(self) -> bool:
        return not self.faults

    @property
    def why(self) -> str:
        """The faults without the leading case name, for a Tally line that holds it."""
        prefix = f"{self.name}: "
        return "; ".join(fault[len(prefix):] if fault.startswith(prefix) else fault
                         for fault in self.faults)

    def fail(self, text: str) -> None:
        self.faults.append(f"{self.name}: {text}")


def moments(polygon: kdb.Polygon) -> tuple:
    """(2 x area, 6 x area x cx, 6 x area x cy) of a polygon with holes, exact in dbu."""
    def contour(points) -> tuple:
        a = mx = my = 0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            a += cross
            mx += (start.x + end.x) * cross
            my += (start.y + end.y) * cross
        return (a, mx, my) if a >= 0 else (-a, -mx, -my)

    a, mx, my = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        cut = contour(list(polygon.each_point_hole(hole)))
        a, mx, my = a - cut[0], mx - cut[1], my - cut[2]
    return a, mx, my


def centroid(fingers: list) -> tuple:
    """The area-weighted centroid (x, y) in nm of the gate areas of some fingers."""
    area2 = sum(f.area2 for f in fingers)
    if area2 <= 0:
        raise ValueError("no gate area")
    return (float(Fraction(sum(f.mx for f in fingers), 3 * area2)),
            float(Fraction(sum(f.my for f in fingers), 3 * area2)))


def read(path: Path) -> tuple:
    """(layout, top cell) of a GDS file; raises Unreadable naming the file and cause."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"cannot read {path}: no such file")
    if path.stat().st_size == 0:
        raise Unreadable(f"cannot read {path}: the file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path} has no top cell")
    if len(tops) > 1:
        raise Unreadable(f"{path} has {len(tops)} top cells "
                         f"({', '.join(sorted(c.name for c in tops))}); it needs one")
    return layout, tops[0]


def extract(layout: kdb.Layout, top: kdb.Cell) -> list:
    """Every MOS finger of the top cell, flattened, with its net names.

    A net with a label on Metal1 or Metal2 text takes the label's name; any other net
    is '$' and its cluster id. The bulk terminal is left floating.
    """
    top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(name: str):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    metal1, via1, metal2 = drawn("Metal1"), drawn("Via1"), drawn("Metal2")
    nwell = drawn("NWell")
    text1 = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "Metal1.text")
    text2 = l2n.make_text_layer(layout.layer(*LAYERS["Metal2.text"]), "Metal2.text")

    # Split Activ by NWell: pmos inside, nmos outside.
    derived = {}
    derived["pactiv"] = activ & nwell
    derived["nactiv"] = activ - nwell
    derived["pgate"] = poly & derived["pactiv"]
    derived["ngate"] = poly & derived["nactiv"]
    derived["psd"] = derived["pactiv"] - poly
    derived["nsd"] = derived["nactiv"] - poly
    # Give nmos a bulk layer of its own that connects to nothing.
    derived["nbulk"] = derived["ngate"].dup()
    for name, region in derived.items():
        l2n.register(region, name)

    # Extract one device a gate polygon.
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": poly,
                         "W": derived["nbulk"]})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": poly, "W": nwell})

    # Connect S/D and poly through Cont to Metal1, Via1 and Metal2, and name by labels.
    for layer in (derived["nsd"], derived["psd"], poly, cont, metal1, via1, metal2,
                  derived["nbulk"], nwell):
        l2n.connect(layer)
    for a, b in ((derived["nsd"], cont), (derived["psd"], cont), (poly, cont),
                 (cont, metal1), (metal1, via1), (via1, metal2),
                 (metal1, text1), (metal2, text2)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity == kdb.LogEntryData.Error]
    if errors:
        raise Unreadable(f"extraction errors: {'; '.join(errors)}")

    # Take each finger's gate shapes from its G terminal, clipped to GatPoly & Activ.
    gates = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))) & kdb.Region(
        top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    circuit = l2n.netlist().circuit_by_name(top.name)
    fingers = []
    for device in circuit.each_device() if circuit else ():
        kind = device.device_class()

        def net(terminal: str) -> str:
            found = device.net_for_terminal(kind.terminal_id(terminal))
            return found.expanded_name() if found else f"(open {terminal} of {device.id()})"

        shapes = kdb.Region()
        ref = device.terminal_ref(kind.terminal_id("G"))
        for region in l2n.shapes_of_terminal(ref).values():
            shapes += region
        area2 = mx = my = 0
        for polygon in (shapes & gates).merged().each():
            parts = moments(polygon)
            area2, mx, my = area2 + parts[0], mx + parts[1], my + parts[2]
        fingers.append(Finger(kind.name, net("G"), net("D"), net("S"), area2, mx, my))
    return fingers


def um(nm: float) -> str:
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def nm_text(nm: float) -> str:
    return f"{abs(nm):.1f}".rstrip("0").rstrip(".")


def name_fingers(report: Report, fingers: list, schematic: list, grouped: dict) -> None:
    """Sort fingers to schematic devices by (gate, {drain, source}); faults for the rest."""
    by_nets = {}
    for device in schematic:
        terminals = [getattr(device, key, None) for key in ("g", "d", "s")]
        if None in terminals:
            continue
        g, d, s = terminals
        by_nets.setdefault((g, frozenset((d, s))), []).append(device.name)
    told, unnamed = set(), {}
    for finger in fingers:
        if finger.shorted:
            report.dummies += 1
            continue
        key = (finger.gate, frozenset((finger.drain, finger.source)))
        names = by_nets.get(key, [])
        if not names:
            unnamed.setdefault((finger.kind, finger.gate, finger.drain, finger.source),
                               []).append(finger)
            continue
        in_groups = [name for name in names if name in grouped]
        if len(names) > 1 and in_groups:
            if key not in told:
                told.add(key)
                report.fail(f"devices {', '.join(names)} have the same nets (gate "
                            f"{finger.gate}, drain/source {finger.drain}/{finger.source}) "
                            f"and {in_groups[0]} is in group {grouped[in_groups[0]]}: their "
                            f"fingers cannot be told apart")
            continue
        report.fingers.setdefault(names[0], []).append(finger)

    # Report unnamed fingers once per set of nets, at the first one's place.
    for (kind, gate, drain, source), found in unnamed.items():
        first = found[0]
        where = "at {}, {} um".format(*map(um, first.centre)) if first.area2 > 0 else \
            "with no gate area"
        more = f" (and {len(found) - 1} more with these nets)" if len(found) > 1 else ""
        shorts = sorted({net for net in (gate, drain, source) if "," in net})
        short = "".join(f"; labels {net} are on one net" for net in shorts)
        report.fail(f"cannot name {kind} device {where} with nets gate {gate}, drain/source "
                    f"{drain}/{source}{more}: no schematic device has them{short}")


def judge_groups(report: Report, groups: dict, known: set) -> None:
    """Each group's members must share one centroid in x and in y."""
    for group, members in groups.items():
        members = list(dict.fromkeys(members))
        unknown = [member for member in members if member not in known]
        if unknown:
            report.fail(f"group {group}: {', '.join(unknown)} is not a schematic device")
            continue
        if len(members) < 2:
            report.fail(f"group {group} has {len(members)} member(s) "
                        f"({', '.join(members) or 'none'}): a group of one has no centroid "
                        f"to match")
            continue
        empty = [member for member in members if not report.fingers.get(member)]
        for member in empty:
            report.fail(f"group {group}: member {member} has no fingers found in the layout")
        if empty:
            continue
        centres = {member: centroid(report.fingers[member]) for member in members}
        report.centroids[group] = centres
        first = members[0]
        for member in members[1:]:
            dx = centres[member][0] - centres[first][0]
            dy = centres[member][1] - centres[first][1]
            if abs(dx) > TOLERANCE_NM:
                side = "right" if dx > 0 else "left"
                report.fail(f"group {group}: centroid of {member} is {nm_text(dx)} nm {side} "
                            f"of {first}'s in x")
            if abs(dy) > TOLERANCE_NM:
                side = "above" if dy > 0 else "below"
                report.fail(f"group {group}: centroid of {member} is {nm_text(dy)} nm {side} "
                            f"{first}'s in y")


def ring_rule(report: Report, fingers: list, kind, params) -> None:
    """The rule a ring cell is judged by instead of centroids; not written yet."""
    report.fail("a ring cell is judged by the ring rule alone, which is not written yet")


def judge(name: str, gds: Path, kind, params) -> Report:
    """The placement verdict on one GDS drawn as cell `kind` with `params`."""
    report = Report(name)
    try:
        layout, top = read(gds)
        if top.name != name:
            report.fail(f"the top cell of {gds} is {top.name}, expected {name}")
        fingers = extract(layout, top)
    except Unreadable as error:
        report.fail(str(error))
        return report
    schematic = kind.schematic(params)
    groups = kind.groups(params)
    if not isinstance(groups, dict):
        report.fail(f"groups() gave {type(groups).__name__}, not a table of groups")
        return report

    # Judge a ring cell by the ring rule alone.
    if not groups and getattr(type(kind), "ring", False) is True:
        report.notes.append(f"{name}: ring cell: centroid rule skipped, judged by the ring "
                            f"rule")
        ring_rule(report, fingers, kind, params)
        return report

    grouped = {member: group for group, members in groups.items() for member in members}
    name_fingers(report, fingers, schematic, grouped)
    live = [d.name for d in schematic if not getattr(d, "shorted", False)]
    if not groups:
        if report.fingers or live:
            devices = sorted(report.fingers) or live
            report.fail(f"the cell has devices ({', '.join(devices)}) and no matched group")
        else:
            report.fail("no MOS device and no group: the placement rule has nothing to judge")
        return report
    judge_groups(report, groups, {d.name for d in schematic})
    return report


def check_case(case: sweep.Case, build: Path) -> Report:
    """The verdict on one drawn case of a sweep, from BUILD/gds/NAME.gds."""
    gds = Path(build) / "gds" / f"{case.name}.gds"
    try:
        kind = cells.get(case.cell)
        params = kind.from_dict(dict(case.params))
        return judge(case.name, gds, kind, params)
    except Exception as error:  # a crash of a cell's protocol is a failure, never a skip
        report = Report(case.name)
        report.fail(f"cannot judge {case.cell}: {type(error).__name__}: {error}")
        return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="henlay.check.placement",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("sweep", nargs="*", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--pending", type=Path, default=sweep.PENDING)
    args = parser.parse_args(argv)

    try:
        paths = args.sweep or sweep.sweep_files()
        if not paths:
            raise ValueError(f"no sweep file in {sweep.CASES}")
        cases = sweep.load_all(paths)
        faults = sweep.unlisted_misses(cases, sweep.pending_keys(args.pending))
    except ValueError as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1
    drawn = [case for case in cases if case.drawn]
    print(f"placement: {len(drawn)} drawn cases; {len(cases) - len(drawn)} refused cases have "
          f"no layout", flush=True)

    tally = sweep.Tally("placement")
    for case in drawn:
        report = check_case(case, args.build)
        for note in report.notes:
            print(f"NOTE {note}", flush=True)
        print(tally.judge(case, report.ok, report.why), flush=True)
    for fault in faults:
        print(f"FAIL {fault}")
    print(tally.summary())
    return 0 if drawn and not tally.faults and not faults else 1


if __name__ == "__main__":
    sys.exit(main())
