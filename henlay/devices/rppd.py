"""rppd string drawer."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from henlay import geom, kit
from henlay.cell import Drawn
from henlay.devices.mos import contact_row
from henlay.tech import CONT_MA, DC_LIMITS, rule, up

# The kit's rppd PCell draws each head as a contact bar 70 nm inside the poly's sides
# under Metal1 20 nm inside them; draw() refuses a PCell that draws otherwise.
BAR_INSET = 70
HEAD_INSET = 20
# IMRPPD, "SG13G2 Process Specification", section 2.8: 1.2 mA per um of width.
RPPD_MA_PER_UM = 1.2
# The kit gives no current for a contact bar: it is rated as the square contacts of
# JMAXCNT that its length would hold at the least pitch, Cnt.a + Cnt.b.
CONT_PITCH = rule("Cnt.a") + rule("Cnt.b")

# Poly space between segments. The kit's PCell grows pSD 180 nm, SalBlock and EXTBlock
# 200 nm past the poly, so at 300 nm they merge with the neighbour's; between 360 and
# 820 nm they would stand closer than pSD.b, Sal.b or EXTB.b.
SEGMENT_SPACE = 300
# Poly to the tie's Activ: the EXTBlock's 200 nm, EXTB.c to the tie's pSD (310 nm) and
# the tie's 50 nm of pSD, with 140 nm to spare.
TIE_GAP = 700
TIE_W = 360
TIE_PSD = rule("pSD.c1") + 20
TRACK_GAP = 400            # heads to the first track
TRACK_SPACE = 300          # between tracks, and from the tracks to the VSS bar
VSS_BAR = 500
RISER_W = rule("V1.a") + 2 * rule("V1.c1")     # as wide as a cut's pad
TRACK_W = 300
CUT_PITCH = rule("V1.a") + rule("V1.b")
CUT_END = rule("V1.a") // 2 + rule("M2.c1")     # a track's end past its last cut's centre


@dataclass(frozen=True)
class Segment:
    """One segment in series order: its slot, the nets at its entry and exit heads, and
    the side ("bottom" or "top") of its entry head."""
    name: str
    slot: int
    entry: str
    exit: str
    side: str


@dataclass
class String:
    """A string to draw: w and l in um, the slots from left to right (a section index,
    or None for a dummy), the segments in series order and the current in mA."""
    w: float
    l: float
    slots: list
    segments: list
    current_ma: float
    ports: list = field(default_factory=list)


def limits(w: float) -> dict:
    """The current each part of a segment carries at most, mA, by the kit's limit."""
    width = round(w * 1000)
    squares = (width - 2 * BAR_INSET + rule("Cnt.b")) // CONT_PITCH
    return {"the rppd body (IMRPPD, 1.2 mA/um)": RPPD_MA_PER_UM * w,
            "the head's Metal1 (JMAXM1, 1 mA/um)": DC_LIMITS["Metal1"] * (width - 2 * HEAD_INSET) / 1000,
            f"the head's contact bar ({squares} contact(s) of JMAXCNT, 0.3 mA)": CONT_MA * squares}


def check_current(w: float, current_ma: float) -> None:
    """Refuse a current that a segment of width w can't carry, naming the limit."""
    found = limits(w)
    part = min(found, key=found.get)
    if current_ma > found[part] + 1e-12:
        raise ValueError(f"current = {current_ma * 1000:g} uA: above the {found[part]:.3g} mA of "
                         f"{part} at w = {w:g} um; use a wider w")


def arrangement(counts: list) -> list:
    """Slots of the sections from left to right, a palindrome, so that every section's
    centroid is the row's centre: each section puts half its segments on the left half
    as evenly as it can, the one odd section its last in the middle."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"taps = {list(counts)}: sections {', '.join(str(k + 1) for k in odd)} "
                         f"have odd counts; in one row only one section can take the middle "
                         f"slot, so give even counts to all but one (double every count)")
    halves = [count // 2 for count in counts]
    total = sum(halves)
    placed = [0] * len(counts)
    left = []
    for step in range(total):
        open_ = [k for k in range(len(counts)) if placed[k] < halves[k]]
        best = max(open_, key=lambda k: (Fraction(halves[k] * (step + 1), total) - placed[k], -k))
        placed[best] += 1
        left.append(best)
    return left + odd + left[::-1]


def plan(w: float, l: float, counts: list, dummies: bool, current_ma: float,
         taps: list) -> String:
    """The string's slots and its segments in series order, section by section, each
    section's segments from left to right, entry heads alternating bottom and top."""
    live = arrangement(counts) if len(counts) > 1 else [0] * counts[0]
    slots = ([None] if dummies else []) + live + ([None] if dummies else [])
    order = [slot for section in range(len(counts))
             for slot, owner in enumerate(slots) if owner == section]
    boundaries, total = {}, 0
    for index, count in enumerate(counts[:-1]):
        total += count
        boundaries[total] = taps[index]
    segments = []
    for index, slot in enumerate(order):
        entry = "A" if index == 0 else boundaries.get(index, f"N{index}")
        exit_ = "B" if index == len(order) - 1 else boundaries.get(index + 1, f"N{index + 1}")
        side = "bottom" if index % 2 == 0 else "top"
        segments.append(Segment(f"R{index + 1}", slot, entry, exit_, side))
    return String(w, l, slots, segments, current_ma, ["A", "B"] + list(taps))


def heads(cell: kdb.Cell, w: int, l: int) -> dict:
    """The Metal1 head boxes of the kit's segment, checked against the drawing this
    drawer expects."""
    layout = cell.layout()
    found = list(kdb.Region(cell.begin_shapes_rec(geom.layer(layout, "Metal1"))).merged().each())
    boxes = sorted((polygon.bbox() for polygon in found), key=lambda box: box.bottom)
    if len(boxes) != 2 or boxes[0].top >= 0 or boxes[1].bottom <= l:
        raise kit.ExportError(f"{cell.name}: expected a Metal1 head under and over the body, "
                              f"found {len(boxes)} Metal1 shape(s)")
    bars = list(kdb.Region(cell.begin_shapes_rec(geom.layer(layout, "Cont"))).each())
    for box in boxes:
        if (box.left, box.right) != (HEAD_INSET, w - HEAD_INSET):
            raise kit.ExportError(f"{cell.name}: a head's Metal1 spans {box.left} to {box.right} "
                                  f"nm, expected {HEAD_INSET} to {w - HEAD_INSET}")
    for bar in bars:
        if (bar.bbox().left, bar.bbox().right) != (BAR_INSET, w - BAR_INSET):
            raise kit.ExportError(f"{cell.name}: a contact bar spans {bar.bbox().left} to "
                                  f"{bar.bbox().right} nm, expected {BAR_INSET} to "
                                  f"{w - BAR_INSET}")
    return {"bottom": boxes[0], "top": boxes[1]}


def cuts(current_ma: float) -> int:
    """Via1 cuts of a riser for its current, at least two."""
    return max(2, math.ceil(round(current_ma / DC_LIMITS["Via1"], 9)))


def rows(spans: list) -> list:
    """A track row for each span (x0, x1), lowest first: a span takes the first row
    whose last span ends TRACK_SPACE before it starts."""
    ends, found = [], [0] * len(spans)
    for index in sorted(range(len(spans)), key=lambda k: spans[k]):
        x0, x1 = spans[index]
        for row, end in enumerate(ends):
            if x0 - end >= TRACK_SPACE:
                ends[row], found[index] = x1, row
                break
        else:
            ends.append(x1)
            found[index] = len(ends) - 1
    return found


def draw(top: kdb.Cell, string: String) -> Drawn:
    """Draw the segments at one pitch, each node's heads risen in Metal1 to a Metal2
    track of its side, a tie column at each end with the dummies strapped to it, and a
    VSS bar under everything."""
    check_current(string.w, string.current_ma)
    width, length = round(string.w * 1000), round(string.l * 1000)
    device = kit.place(top, kit.rppd(string.w, string.l))
    head = heads(device, width, length)
    pitch = width + SEGMENT_SPACE
    for slot in range(len(string.slots)):
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(kdb.Vector(slot * pitch, 0))))

    def centre(slot: int) -> int:
        return slot * pitch + width // 2

    # Size the risers, cuts and tracks for the string's current.
    riser = max(RISER_W, up(string.current_ma / DC_LIMITS["Metal1"] * 1000))
    count = cuts(string.current_ma)
    span = count * rule("V1.a") + (count - 1) * rule("V1.b")
    track = max(TRACK_W, span + 2 * rule("M2.c1"),
                up(string.current_ma / DC_LIMITS["Metal2"] * 1000))
    end = max(riser // 2, CUT_END)

    # Gather each node's heads; a node's heads all lie on one side.
    nodes = {}
    for segment in string.segments:
        other = "top" if segment.side == "bottom" else "bottom"
        nodes.setdefault(segment.entry, []).append((segment.slot, segment.side))
        nodes.setdefault(segment.exit, []).append((segment.slot, other))
    sides = {}
    for net, found in nodes.items():
        kinds = {side for _, side in found}
        if len(kinds) != 1:
            raise ValueError(f"node {net} has heads on both sides")
        sides[net] = kinds.pop()

    # Give each node a track row on its side and draw the tracks.
    buses, places = {}, {}
    for side in ("bottom", "top"):
        nets = [net for net in nodes if sides[net] == side]
        spans = [(min(centre(s) for s, _ in nodes[net]) - end,
                  max(centre(s) for s, _ in nodes[net]) + end) for net in nets]
        for net, (x0, x1), row in zip(nets, spans, rows(spans)):
            if side == "top":
                y0 = head["top"].top + TRACK_GAP + row * (track + TRACK_SPACE)
                y1 = y0 + track
            else:
                y1 = head["bottom"].bottom - TRACK_GAP - row * (track + TRACK_SPACE)
                y0 = y1 - track
            places[net] = (y0, y1)
            buses[net] = ("Metal2", geom.box(top, "Metal2", x0, y0, x1, y1))

    # Rise each head to its node's track and land it with a column of cuts.
    first = -(span // 2) // 5 * 5
    for net, found in nodes.items():
        y0, y1 = places[net]
        middle = (y0 + y1) // 2 // 5 * 5
        for slot, side in found:
            x = centre(slot)
            box = head[side]
            if side == "top":
                geom.box(top, "Metal1", x - riser // 2, box.bottom, x + riser // 2, y1)
            else:
                geom.box(top, "Metal1", x - riser // 2, y0, x + riser // 2, box.top)
            for index in range(count):
                geom.via1(top, x, middle + first + rule("V1.a") // 2 + index * CUT_PITCH)

    # Draw a tie column beside each end of the row and a VSS bar under the tracks.
    low = min([y0 for y0, _ in places.values()] + [head["bottom"].bottom])
    bar_top = low - TRACK_SPACE
    bar_bottom = bar_top - VSS_BAR
    left_x = -TIE_GAP - TIE_W
    right_x = (len(string.slots) - 1) * pitch + width + TIE_GAP
    ties = []
    for x0 in (left_x, right_x):
        y0, y1 = head["bottom"].bottom, head["top"].top
        geom.box(top, "Activ", x0, y0, x0 + TIE_W, y1)
        geom.box(top, "pSD", x0 - TIE_PSD, y0 - TIE_PSD, x0 + TIE_W + TIE_PSD, y1 + TIE_PSD)
        ties.append(geom.box(top, "Metal1", x0, bar_bottom, x0 + TIE_W, y1))
        middle = x0 + TIE_W // 2
        for y in contact_row(y0, y1):
            geom.box(top, "Cont", middle - rule("Cnt.a") // 2, y,
                     middle + rule("Cnt.a") // 2, y + rule("Cnt.a"))
    buses["VSS"] = ("Metal1", geom.box(top, "Metal1", left_x, bar_bottom, right_x + TIE_W,
                                       bar_top))

    # Strap each dummy's heads to the nearer tie column.
    for slot, owner in enumerate(string.slots):
        if owner is not None:
            continue
        x = slot * pitch
        for box in head.values():
            if slot == 0:
                geom.box(top, "Metal1", ties[0].right, box.bottom, x + box.left, box.top)
            else:
                geom.box(top, "Metal1", x + box.right, box.bottom, ties[1].left, box.top)
    return Drawn([], buses, top.bbox())
