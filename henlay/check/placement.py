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

Every MIM polygon is a cap_cmim unit, named by its top plate (the gate's place) and the
Metal5 under it (drain and source), so a unit with both plates on one net is a dummy. An
array cell (class attribute array = True) is judged by the array rule: identical
rectangular units fill a grid at one pitch, the dummies are exactly its outer ring when
the schematic has dummies, and every live device's MIM-area centroid is the array's
centre; its groups, when it has more than one, also go to the centroid rule.

A cell whose ring_kind(params) names a ring ("substrate" or "nwell") is also judged by
the ring rule; a ring cell (class attribute ring = True) is judged by it alone. The ring
is the one merged polygon of tie Activ & Metal1 with a hole (Activ under pSD without nSD
outside NWell for a substrate ring, Activ in NWell outside pSD for an nwell ring, both
read by henlay.check.layers as the rule script reads them); it has exactly one hole,
every finger's gate area lies in that hole, and the contacts on the ring, each grown by
half the contact pitch (Cnt.a + Cnt.b), close a loop around the hole. A ring that does
not close is reported as "ring open".
"""

from __future__ import annotations

import argparse
import dataclasses
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from henlay import cell as cells
from henlay import sweep
from henlay.check.layers import TIE_WORDS, diffusions, region
from henlay.devices.netlist import BODY, Cmim
from henlay.tech import GRID_NM, LAYERS, rule

# A centroid this far (nm) from the first member's, in x or in y, still counts as equal.
TOLERANCE_NM = GRID_NM

# The longest edge-to-edge gap (nm) between neighbouring contacts of a ring.
RING_PITCH_NM = rule("Cnt.a") + rule("Cnt.b")
RING_KINDS = ("substrate", "nwell")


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
    gates: kdb.Region = field(default=None, repr=False, compare=False)  # gate area

    @property
    def shorted(self) -> bool:
        """Every terminal on one net; a two-terminal device's two ends on one net."""
        if self.gate == BODY:
            return self.drain == self.source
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
        """The faults without the leading case name, as printed after that name."""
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

    activ, gatpoly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    metal1, via1, metal2 = drawn("Metal1"), drawn("Via1"), drawn("Metal2")
    via2, metal3 = drawn("Via2"), drawn("Metal3")
    nwell = drawn("NWell")
    salblock, psd, polyres = drawn("SalBlock"), drawn("pSD"), drawn("PolyRes")
    text1 = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "Metal1.text")
    text2 = l2n.make_text_layer(layout.layer(*LAYERS["Metal2.text"]), "Metal2.text")
    upper = {name: drawn(name) for name in ("Via3", "Metal4", "Via4", "Metal5", "TopVia1",
                                            "TopMetal1", "TopVia2", "TopMetal2", "MIM",
                                            "Vmim")}
    text5 = l2n.make_text_layer(layout.layer(*LAYERS["Metal5.text"]), "Metal5.text")
    text6 = l2n.make_text_layer(layout.layer(*LAYERS["TopMetal1.text"]), "TopMetal1.text")

    # Read rppd bodies as the kit's PCell draws them, PolyRes under SalBlock and pSD
    # between GatPoly heads, and keep them out of the poly that conducts, so that a
    # resistor's two heads are two nets.
    derived = {}
    derived["rppd_body"] = (polyres & salblock & psd).merged()
    poly = gatpoly - derived["rppd_body"]
    l2n.register(poly, "poly")

    # Split Activ by NWell: pmos inside, nmos outside.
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
    for layer in (derived["nsd"], derived["psd"], poly, cont, metal1, via1, metal2, via2,
                  metal3, derived["nbulk"], nwell):
        l2n.connect(layer)
    for a, b in ((derived["nsd"], cont), (derived["psd"], cont), (poly, cont),
                 (cont, metal1), (metal1, via1), (via1, metal2), (metal2, via2),
                 (via2, metal3), (metal1, text1), (metal2, text2)):
        l2n.connect(a, b)

    # Connect the upper metals; a MIM's top plate reaches TopMetal1 through Vmim only.
    chain = [metal3] + [upper[name] for name in ("Via3", "Metal4", "Via4", "Metal5", "TopVia1",
                                                 "TopMetal1", "TopVia2", "TopMetal2")]
    for layer in chain[1:] + [upper["MIM"], upper["Vmim"]]:
        l2n.connect(layer)
    for a, b in list(zip(chain, chain[1:])) + [
            (upper["MIM"], upper["Vmim"]), (upper["Vmim"], upper["TopMetal1"]),
            (upper["Metal5"], text5), (upper["TopMetal1"], text6)]:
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
        area = (shapes & gates).merged()
        for polygon in area.each():
            parts = moments(polygon)
            area2, mx, my = area2 + parts[0], mx + parts[1], my + parts[2]
        fingers.append(Finger(kind.name, net("G"), net("D"), net("S"), area2, mx, my, area))
    metals = {"Metal1": metal1, "Metal2": metal2, "Metal5": upper["Metal5"], "MIM": upper["MIM"],
              "poly": poly, "rppd_body": derived["rppd_body"]}
    return (fingers + npn_devices(layout, top, l2n, metals)
            + rppd_devices(layout, top, l2n, metals) + mim_devices(layout, top, l2n, metals))


def npn_devices(layout: kdb.Layout, top: kdb.Cell, l2n, metals: dict) -> list:
    """Every npn13G2 of the top cell, one a TRANS polygon, as a Finger of kind NPN: its
    base as the gate, its collector as the drain and its emitter as the source, named by
    the nets under the kit cell's own C, B and E labels; its area is its emitter
    windows'."""
    trans = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["TRANS"]))).merged()
    windows = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["EmWind"]))).merged()
    labels = []
    for shape in top.each_shape(layout.layer(*LAYERS["TEXT"])):
        if shape.is_text() and shape.text.string in ("C", "B", "E"):
            labels.append((shape.text.string, shape.text.trans.disp.to_p()))
    found = []
    for polygon in trans.each():
        here = {name: point for name, point in labels if polygon.inside(point)}
        nets = {}
        for name, metal in (("C", "Metal1"), ("B", "Metal1"), ("E", "Metal2")):
            net = l2n.probe_net(metals[metal], here[name]) if name in here else None
            nets[name] = net.expanded_name() if net else f"(no {name} of the npn at " \
                f"{um(polygon.bbox().center().x)}, {um(polygon.bbox().center().y)} um)"
        area = (windows & kdb.Region(polygon)).merged()
        area2 = mx = my = 0
        for part in area.each():
            moment = moments(part)
            area2, mx, my = area2 + moment[0], mx + moment[1], my + moment[2]
        found.append(Finger("NPN", nets["B"], nets["C"], nets["E"], area2, mx, my, area))
    return found


def rppd_devices(layout: kdb.Layout, top: kdb.Cell, l2n, metals: dict) -> list:
    """Every rppd segment of the top cell, one a body polygon, as a Finger of kind RPPD:
    its two heads as the drain and source, named by the nets of the poly beside the
    body, and its body area as the area. The body stands in for the gate."""
    found = []
    for body in metals["rppd_body"].each():
        box = body.bbox()
        where = f"at {um(box.center().x)}, {um(box.center().y)} um"
        touching = metals["poly"].interacting(kdb.Region(body).sized(1))
        heads = sorted(touching.each(), key=lambda head: (head.bbox().center().y,
                                                          head.bbox().center().x))
        nets = []
        for head in heads:
            net = l2n.probe_net(metals["poly"], head.bbox().center())
            nets.append(net.expanded_name() if net else f"(open head of the rppd {where})")
        if len(nets) != 2:
            nets = [f"({len(nets)} heads on the rppd {where})"] * 2
        area2, mx, my = moments(body)
        found.append(Finger("RPPD", BODY, nets[0], nets[1], area2, mx, my,
                            kdb.Region(body)))
    return found


def mim_devices(layout: kdb.Layout, top: kdb.Cell, l2n, metals: dict) -> list:
    """Every cap_cmim of the top cell, one a MIM polygon, as a Finger of kind MIM: its top
    plate as the gate and its bottom plate (the Metal5 under it) as drain and source, so
    that a unit with both plates on one net is a shorted dummy; its area is the MIM's."""
    found = []
    for polygon in kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).merged().each():
        inside = interior(polygon)
        nets = {}
        for name, layer in (("top", "MIM"), ("bottom", "Metal5")):
            net = l2n.probe_net(metals[layer], inside)
            nets[name] = net.expanded_name() if net else f"(no {name} plate of the MIM at " \
                f"{um(polygon.bbox().center().x)}, {um(polygon.bbox().center().y)} um)"
        area2, mx, my = moments(polygon)
        found.append(Finger("MIM", nets["top"], nets["bottom"], nets["bottom"], area2, mx, my,
                            kdb.Region(polygon)))
    return found


def interior(polygon: kdb.Polygon) -> kdb.Point:
    """A point inside a polygon: the centre of its first convex piece."""
    if polygon.inside(polygon.bbox().center()):
        return polygon.bbox().center()
    piece = polygon.decompose_convex()[0]
    return piece.bbox().center()


def um(nm: float) -> str:
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


def nm_text(nm: float) -> str:
    return f"{abs(nm):.1f}".rstrip("0").rstrip(".")


def unlabelled(net: str) -> bool:
    return net.startswith("$")


def internal_names(report: Report, fingers: list, schematic: list) -> dict:
    """Name the unlabelled nets: a finger whose labelled nets fit one schematic device
    alone gives its unlabelled nets that device's nets there, and each name found lets
    more fingers fit, along the series stacks."""
    devices = [device for device in schematic
               if None not in (getattr(device, key, None) for key in ("g", "d", "s"))
               and not getattr(device, "shorted", False)]
    names, told = {}, set()
    labelled = {net for finger in fingers for net in (finger.gate, finger.drain, finger.source)
                if not unlabelled(net)}

    def fits(value: str, net: str, binding: dict) -> bool:
        value = names.get(value, value)
        if not unlabelled(value):
            return value == net
        return binding.setdefault(value, net) == net

    changed = True
    while changed:
        changed = False
        for finger in fingers:
            if finger.shorted:
                continue
            terminals = (finger.gate, finger.drain, finger.source)
            if not any(unlabelled(names.get(net, net)) for net in terminals):
                continue
            found = []
            for device in devices:
                for drain, source in ((device.d, device.s), (device.s, device.d)):
                    binding = {}
                    if (fits(finger.gate, device.g, binding)
                            and fits(finger.drain, drain, binding)
                            and fits(finger.source, source, binding)):
                        found.append((device.name, tuple(sorted(binding.items()))))
            # Where several devices fit, drop those that would give a net a name the
            # layout already holds: two-terminal devices share their body "gate", so
            # a segment beside a named one also fits that one, backwards.
            if len(set(found)) > 1:
                held = labelled | set(names.values())
                clean = [item for item in found if not any(name in held for _, name in item[1])]
                found = clean or found
            if len({name for name, _ in found}) != 1 or len(set(found)) != 1:
                continue
            for net, name in found[0][1]:
                if net in names:
                    continue
                taken = [other for other, value in names.items() if value == name]
                if taken and (net, name) not in told:
                    told.add((net, name))
                    report.fail(f"the schematic net {name} is in two pieces in the layout "
                                f"({taken[0]} and {net})")
                names[net] = name
                changed = True
    return names


def name_fingers(report: Report, fingers: list, schematic: list, grouped: dict) -> None:
    """Sort fingers to schematic devices by (gate, {drain, source}), unlabelled nets
    named along their stacks; faults for the rest."""
    names = internal_names(report, fingers, schematic)
    fingers = [dataclasses.replace(finger, gate=names.get(finger.gate, finger.gate),
                                   drain=names.get(finger.drain, finger.drain),
                                   source=names.get(finger.source, finger.source))
               for finger in fingers]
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


def ring_kind(kind, params) -> str:
    """The ring a cell gives: "" (none), "substrate" or "nwell"; no ring_kind() is none."""
    method = getattr(kind, "ring_kind", None)
    return "" if method is None else method(params)


def span(box: kdb.Box) -> str:
    return f"{um(box.left)}, {um(box.bottom)} to {um(box.right)}, {um(box.top)} um"


def hole_of(polygon: kdb.Polygon, index: int) -> kdb.Region:
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def ring_layers(layout: kdb.Layout, top: kdb.Cell, ring: str) -> tuple:
    """(tie Activ of this ring kind, Metal1, Cont) of the flattened top cell."""
    tap = diffusions(layout, top).tie(ring)
    return tap, region(layout, top, "Metal1"), region(layout, top, "Cont")


def where_open(band: kdb.Region, tap: kdb.Region, metal1: kdb.Region, ring: str) -> str:
    """Where the Activ and Metal1 band of an open ring is broken, as far as it shows."""
    words = TIE_WORDS[ring]
    if band.is_empty():
        return f"no {words} lies under Metal1"

    # Close the band by growing reaches until a loop appears; the filling is the break.
    for reach in (50, 100, 200, 400, 800, 1600, 3200):
        closed = band.sized(reach).sized(-reach).merged()
        if any(polygon.holes() for polygon in closed.each()):
            gap = max((closed - band).merged().each(), key=lambda polygon: polygon.area())
            missing = [name for name, layer in ((words, tap), ("Metal1", metal1))
                       if not (kdb.Region(gap) - layer).is_empty()]
            return f"{' and '.join(missing)} broken at {span(gap.bbox())}"
    largest = max(band.each(), key=lambda polygon: polygon.area())
    return f"{words} and Metal1 form no closed loop; the largest piece spans {span(largest.bbox())}"


class Chain:
    """The contacts on a ring, in doubled coordinates so that half of any gap is whole.

    Contacts grown by half a gap on every side, within the ring grown by half a pitch,
    bridge every gap up to that gap; the chain closes when they hold a loop around the
    core, the part of the hole that contacts grown by half a pitch cannot reach.
    """

    def __init__(self, loop: kdb.Polygon, cont: kdb.Region):
        double = kdb.ICplxTrans(2.0)
        ring = kdb.Region(loop)
        self.contacts = cont.inside(ring)
        self.count = self.contacts.count()
        self.doubled = self.contacts.transformed(double)
        self.clip = ring.transformed(double).sized(RING_PITCH_NM).merged()
        self.core = hole_of(loop, 0).transformed(double).sized(-RING_PITCH_NM).merged()
        self.longest = 2 * max(loop.bbox().width(), loop.bbox().height())

    def grown(self, gap: int) -> kdb.Region:
        """The contacts bridging every gap up to `gap` nm."""
        return (self.doubled.sized(gap) & self.clip).merged()

    def closes(self, gap: int) -> bool:
        return self.encircles(self.grown(gap))

    def encircles(self, chain: kdb.Region) -> bool:
        return any((self.core - hole_of(polygon, index)).is_empty()
                   for polygon in chain.each() for index in range(polygon.holes()))

    def widest(self, low: int, high: int) -> int:
        """The smallest gap in (low, high] that the chain must bridge to close, given
        that it does not close at `low` and closes at `high`."""
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (low, middle) if self.closes(middle) else (middle, high)
        return high

    def breaks(self, gap: int) -> list:
        """The places (x, y nm) where the chain open below `gap` nm is broken."""
        chain = self.grown(gap - 1)
        closed = chain.sized(1).sized(-1).merged()
        if not self.encircles(closed):
            return []
        return [(polygon.bbox().center().x / 2, polygon.bbox().center().y / 2)
                for polygon in (closed - chain).merged().each()]


def chain_fault(loop: kdb.Polygon, cont: kdb.Region) -> tuple:
    """(fault text or "", contact count, widest gap the closed chain bridges or None)."""
    chain = Chain(loop, cont)
    if chain.core.is_empty():
        return (f"its hole is narrower than the {RING_PITCH_NM} nm contact pitch; the "
                f"contact chain cannot be judged"), chain.count, None
    broken = "ring open: contact chain broken"
    if not chain.count:
        return f"{broken}: no Cont lies on the ring", 0, None

    # Pass a chain that closes across gaps of one pitch, and give its widest gap.
    if chain.closes(RING_PITCH_NM):
        widest = 0 if chain.closes(0) else chain.widest(0, RING_PITCH_NM)
        return "", chain.count, widest
    if not chain.closes(chain.longest):
        return f"{broken}: its {chain.count} contacts close no loop around the hole", \
            chain.count, None

    # Find the widest gap the chain must bridge, and where it lies.
    gap = chain.widest(RING_PITCH_NM, chain.longest)
    places = chain.breaks(gap)
    where = ""
    if places:
        more = f" (and {len(places) - 1} more gaps of {gap} nm)" if len(places) > 1 else ""
        where = f", at {um(places[0][0])}, {um(places[0][1])} um{more}"
    return (f"{broken}: the largest gap between neighbouring contacts is {gap} nm, more "
            f"than the {RING_PITCH_NM} nm pitch (Cnt.a + Cnt.b){where}"), chain.count, None


def ring_rule(report: Report, fingers: list, kind, params, layout: kdb.Layout,
              top: kdb.Cell) -> None:
    """The ring is closed in Activ and Metal1 with one hole, holds every finger and
    carries an unbroken contact chain."""
    ring = ring_kind(kind, params)
    tap, metal1, cont = ring_layers(layout, top, ring)
    band = (tap & metal1).merged()
    loops = [polygon for polygon in band.each() if polygon.holes()]

    # Find one closed loop with one hole.
    if not loops:
        report.fail(f"{ring} ring open: {where_open(band, tap, metal1, ring)}")
        return
    # Take the loop around all others; loops inside its hole are the ties that devices
    # bring with them, such as an npn13G2's ring.
    outer = [loop for loop in loops
             if all(other is loop or other.bbox().inside(hole_of(loop, 0).bbox())
                    for other in loops)]
    if len(loops) > 1 and len(outer) != 1:
        report.fail(f"{ring} ring: {len(loops)} closed loops of {TIE_WORDS[ring]} and "
                    f"Metal1 ({'; '.join(span(loop.bbox()) for loop in loops)}); a ring "
                    f"is one loop")
        return
    loop = outer[0] if len(loops) > 1 else loops[0]
    if loop.holes() != 1:
        report.fail(f"{ring} ring at {span(loop.bbox())} has {loop.holes()} holes; a ring "
                    f"encloses one area")
        return

    # Hold every finger's gate area in the hole.
    hole = hole_of(loop, 0)
    outside = [finger for finger in fingers
               if finger.gates is None or finger.gates.is_empty()
               or not (finger.gates - hole).is_empty()]
    if outside:
        first = outside[0]
        where = "at {}, {} um".format(*map(um, first.centre)) if first.area2 > 0 else \
            "with no gate area"
        more = f" (and {len(outside) - 1} more)" if len(outside) > 1 else ""
        report.fail(f"{ring} ring: {first.kind} device {where} lies outside the ring{more}")

    # Close the contact chain around the hole.
    fault, count, gap = chain_fault(loop, cont)
    if fault:
        report.fail(f"{ring} ring: {fault}" if not fault.startswith("ring open")
                    else f"{ring} {fault}")
    if not outside and not fault:
        widest = f", widest gap {gap} nm" if gap is not None else ""
        report.notes.append(f"{report.name}: {ring} ring closed around "
                            f"{len(fingers)} finger(s): one hole, {count} contacts in an "
                            f"unbroken chain{widest}")


def centroid_rule(report: Report, fingers: list, schematic: list, groups: dict) -> None:
    """Name the fingers and judge each matched group's centroids."""
    grouped = {member: group for group, members in groups.items() for member in members}
    name_fingers(report, fingers, schematic, grouped)
    live = [d.name for d in schematic if not getattr(d, "shorted", False)]
    if not groups:
        if report.fingers or live:
            devices = sorted(report.fingers) or live
            report.fail(f"the cell has devices ({', '.join(devices)}) and no matched group")
        else:
            report.fail("no MOS device and no group: the placement rule has nothing to judge")
        return
    judge_groups(report, groups, {d.name for d in schematic})


def string_rule(report: Report, fingers: list, kind, params) -> None:
    """A string's segments: identical rectangular bodies in one row at one pitch, and a
    shorted dummy at each end and nowhere else, or none where the cell asks for none."""
    others = sorted({finger.kind for finger in fingers if finger.kind != "RPPD"})
    if others:
        report.fail(f"a string holds {', '.join(others)} devices besides its rppd segments")
    segments = sorted((finger for finger in fingers if finger.kind == "RPPD"),
                      key=lambda finger: finger.centre)
    if len(segments) < 2:
        report.fail(f"{len(segments)} rppd segment(s) found: a string rule needs two or more")
        return

    # Compare every body with the leftmost one.
    first = segments[0].gates.bbox()
    for index, segment in enumerate(segments):
        box = segment.gates.bbox()
        where = f"segment {index + 1} from the left"
        if segment.gates.area() != box.area():
            report.fail(f"{where}: its body is not a rectangle")
        if (box.width(), box.height()) != (first.width(), first.height()):
            report.fail(f"{where}: its body is {um(box.width())} x {um(box.height())} um, "
                        f"the first is {um(first.width())} x {um(first.height())} um")

    # Hold the centres on one row at one pitch.
    centres = [segment.centre for segment in segments]
    pitch = centres[1][0] - centres[0][0]
    for index in range(1, len(centres)):
        step = centres[index][0] - centres[index - 1][0]
        if abs(step - pitch) > TOLERANCE_NM:
            report.fail(f"segment {index + 1} from the left: pitch {nm_text(step)} nm, the "
                        f"first pitch is {nm_text(pitch)} nm")
        rise = centres[index][1] - centres[0][1]
        if abs(rise) > TOLERANCE_NM:
            side = "above" if rise > 0 else "below"
            report.fail(f"segment {index + 1} from the left: centre {nm_text(rise)} nm {side} "
                        f"the first's")

    # Find the dummies at both ends and nowhere else.
    shorted = [index for index, segment in enumerate(segments) if segment.shorted]
    last = len(segments) - 1
    if getattr(params, "dummies", False):
        for index, end in ((0, "left"), (last, "right")):
            if index not in shorted:
                report.fail(f"no dummy at the {end} end: segment {index + 1} carries "
                            f"{segments[index].drain} to {segments[index].source}")
    else:
        for index in sorted({0, last} & set(shorted)):
            report.fail(f"segment {index + 1} from the left is shorted in a string drawn "
                            f"without dummies")
    inner = [index for index in shorted if 0 < index < last]
    for index in inner:
        report.fail(f"segment {index + 1} from the left is shorted inside the string")
    if report.ok:
        ends = "a dummy at each end" if getattr(params, "dummies", False) else "no dummies"
        report.notes.append(f"{report.name}: string of {len(segments)} segments, "
                            f"{um(first.width())} x {um(first.height())} um, pitch "
                            f"{um(pitch)} um, {ends}")


def section_rule(report: Report, fingers: list, schematic: list, kind, params) -> None:
    """Name the segments and judge each section's centroid, a section the union of its
    segments."""
    groups = kind.groups(params)
    parts = kind.sections(params) if groups else {}
    grouped = {device: group for group, members in groups.items() for member in members
               for device in parts.get(member, [member])}
    name_fingers(report, fingers, schematic, grouped)
    known = {device.name for device in schematic}
    for part, devices in parts.items():
        missing = [device for device in devices if not report.fingers.get(device)]
        if missing:
            report.fail(f"section {part}: {', '.join(missing)} has no segment found in the "
                        f"layout")
        report.fingers[part] = [finger for device in devices
                                for finger in report.fingers.get(device, [])]
    if groups:
        judge_groups(report, groups, known | set(parts))


def array_rule(report: Report, fingers: list, schematic: list) -> None:
    """The MIM units are identical rectangles that fill a grid at one pitch, the dummies
    (both plates on one net) are its outer ring when the schematic has dummies, and every
    live device's centroid is the array's centre."""
    units = [finger for finger in fingers if finger.kind == "MIM"]
    if not units:
        report.fail("an array cell with no MIM unit: the array rule has nothing to judge")
        return

    # Take every unit as a rectangle of one size.
    boxes = [finger.gates.bbox() for finger in units]
    odd = [box for finger, box in zip(units, boxes) if 2 * box.area() != finger.area2]
    if odd:
        report.fail(f"the MIM at {span(odd[0])} is not a rectangle; an array unit is one")
        return
    sizes = sorted({(box.width(), box.height()) for box in boxes})
    if len(sizes) > 1:
        text = ", ".join(f"{um(width)} x {um(height)} um" for width, height in sizes)
        report.fail(f"the MIM units are of {len(sizes)} sizes ({text}); an array's units "
                    f"are identical")
        return

    # Find the grid: one pitch in x and in y, and a unit at every place.
    places = {}
    for finger, box in zip(units, boxes):
        places.setdefault((box.left, box.bottom), []).append(finger)
    xs, ys = sorted({x for x, _ in places}), sorted({y for _, y in places})
    for axis, values in (("x", xs), ("y", ys)):
        steps = sorted({high - low for low, high in zip(values, values[1:])})
        if len(steps) > 1:
            report.fail(f"the MIM units stand at {len(steps)} pitches in {axis} "
                        f"({', '.join(um(step) for step in steps)} um); an array has one")
            return
    empty = [(x, y) for y in ys for x in xs if (x, y) not in places]
    for x, y in empty:
        report.fail(f"the array has no MIM unit at {um(x)}, {um(y)} um (row "
                    f"{ys.index(y) + 1}, column {xs.index(x) + 1} from the lower left)")
    if empty:
        return

    # Hold the dummies to the outer ring, as many as the schematic has.
    wanted = sum(device.count for device in schematic
                 if isinstance(device, Cmim) and device.shorted)
    edge = {(x, y) for x, y in places if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    dummies = {place for place, found in places.items() if found[0].shorted}
    if wanted:
        for x, y in sorted(edge - dummies, key=lambda place: (place[1], place[0])):
            report.fail(f"the array's edge unit at {um(x)}, {um(y)} um is no dummy: the dummy "
                        f"ring is broken there")
        for x, y in sorted(dummies - edge, key=lambda place: (place[1], place[0])):
            report.fail(f"a dummy unit stands inside the array at {um(x)}, {um(y)} um")
    if len(dummies) != wanted:
        report.fail(f"the layout has {len(dummies)} dummy units (both plates on one net), "
                    f"the schematic {wanted}")

    # Set every live device's centroid on the array's centre.
    width, height = sizes[0]
    centre = ((xs[0] + xs[-1] + width) / 2, (ys[0] + ys[-1] + height) / 2)
    report.centroids["array"] = {"centre": centre}
    for device in schematic:
        if not isinstance(device, Cmim) or device.shorted:
            continue
        found = report.fingers.get(device.name)
        if not found:
            report.fail(f"array: {device.name} has no MIM unit found in the layout")
            continue
        here = centroid(found)
        report.centroids["array"][device.name] = here
        for index, (axis, words) in enumerate((("x", ("right of", "left of")),
                                               ("y", ("above", "below")))):
            offset = here[index] - centre[index]
            if abs(offset) > TOLERANCE_NM:
                report.fail(f"array: centroid of {device.name} is {nm_text(offset)} nm "
                            f"{words[0] if offset > 0 else words[1]} the array's centre in "
                            f"{axis}")
    if report.ok:
        ring = f"{len(dummies)} dummies on the edge" if dummies else "no dummies"
        report.notes.append(f"{report.name}: array of {len(ys)} x {len(xs)} MIM units of "
                            f"{um(width)} x {um(height)} um, {ring}, every group centred at "
                            f"{um(centre[0])}, {um(centre[1])} um")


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
    ring = ring_kind(kind, params)
    if ring not in ("",) + RING_KINDS:
        report.fail(f"ring_kind() gave {ring!r}; a ring is '', 'substrate' or 'nwell'")
        return report

    # Judge a ring cell by the ring rule alone.
    if getattr(kind, "ring", False) is True:
        report.notes.append(f"{name}: ring cell: judged by the ring rule, which takes the "
                            f"place of the centroid rule")
        if groups:
            report.fail(f"a ring cell has matched groups ({', '.join(groups)}); it has no "
                        f"devices to match")
        if ring:
            ring_rule(report, fingers, kind, params, layout, top)
        else:
            report.fail("a ring cell needs ring_kind(params) to name its ring "
                        "('substrate' or 'nwell'); it gave none")
        return report

    # Judge an array cell by the array rule, and by its groups' centroids when it has
    # more than one group.
    if getattr(kind, "array", False) is True:
        live = [device.name for device in schematic if not getattr(device, "shorted", False)]
        if groups or len(live) > 1:
            centroid_rule(report, fingers, schematic, groups)
        else:
            name_fingers(report, fingers, schematic, {})
        array_rule(report, fingers, schematic)
        if ring:
            ring_rule(report, fingers, kind, params, layout, top)
        return report

    # Judge a string by its segments and sections, any other cell by its centroids, and
    # either by the ring rule when it has a ring.
    if getattr(kind, "placement", "centroid") == "string":
        string_rule(report, fingers, kind, params)
        section_rule(report, fingers, schematic, kind, params)
    else:
        centroid_rule(report, fingers, schematic, groups)
    if ring:
        ring_rule(report, fingers, kind, params, layout, top)
    return report


def check_case(case: sweep.Case, build: Path) -> Report:
    """The verdict on one drawn case of a sweep, from BUILD/gds/NAME.gds."""
    gds = Path(build) / "gds" / f"{case.name}.gds"
    try:
        kind = cells.get(case.cell)
        params = kind.from_dict(dict(case.params))
        return judge(case.name, gds, kind, params)
    except Exception as error:  # a crash of a cell's protocol fails the case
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
        paths, cases, faults = sweep.load_checked(args.sweep, args.pending)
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
