"""cap_cmim unit array."""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from henlay import geom, kit
from henlay.cell import Drawn
from henlay.devices.mos import Device
from henlay.tech import GRID_NM, LAYERS, rule

DUMMY = -1
MOST_GROUPS = 4
MOST_UNITS = 64
# The library's own bounds on a unit side. The plate and its wiring add 0.4 to 0.9 fF a
# unit to the bottom plate, the most beside the dummies, so under 3 um they add more than
# 10 % (13 % to 15 % at 2 um, 7 % to 9 % at 3 um in signoff's extraction). The largest
# side is MIM.g's area as a square.
LEAST_SIDE_UM = 3.0
MOST_SIDE_UM = 75.0

# Top plate wiring: TopVia2 pads on the plates, TopMetal2 tracks, TopMetal1 spines
PAD = rule("TV2.a") + 2 * rule("TV2.c")
TRACK = max(rule("TM2.a"), rule("TV2.a") + 2 * rule("TV2.d"))
TRACK_PITCH = TRACK + rule("TM2.b")
SPINE = max(rule("TM1.a"), PAD)
SPINE_PITCH = SPINE + rule("TM1.b")

# A dummy's tie via sits MIM.b below its MIM, and the first track below the ties, so no
# track passes over a tie.
TIE_GAP = rule("MIM.b")
TIE_BAND = TIE_GAP + rule("TV1.a") + rule("TV1.d")
TRACK_TOP = TIE_BAND + 60

# Metal5 bar joining the rows' bottom plates on the right
BAR = 2000


@dataclass(frozen=True)
class Pattern:
    """The group of each place, row by row from the bottom; DUMMY for a dummy unit."""
    rows: int
    columns: int
    places: tuple

    def at(self, row: int, column: int) -> int:
        return self.places[row * self.columns + column]

    def count(self, group: int) -> int:
        return sum(1 for place in self.places if place == group)

    def text(self) -> str:
        """The pattern as letters, top row first: A, B, ... for groups, d for dummies."""
        letters = [["d" if self.at(row, column) == DUMMY else chr(65 + self.at(row, column))
                    for column in range(self.columns)] for row in range(self.rows)]
        return "\n".join("".join(line) for line in reversed(letters))


def check_groups(groups) -> tuple:
    """The unit counts as a tuple; a list the array can't hold is refused, naming groups."""
    shown = list(groups) if isinstance(groups, (list, tuple)) else groups
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups = {shown!r}: must be a list of unit counts, one a group")
    if len(groups) > MOST_GROUPS:
        raise ValueError(f"groups = {shown}: at most {MOST_GROUPS} groups")
    for count in groups:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"groups = {shown}: each count must be an integer of 1 or more")
    if sum(groups) > MOST_UNITS:
        raise ValueError(f"groups = {shown}: {sum(groups)} units, above the {MOST_UNITS} "
                         f"an array holds")
    return tuple(groups)


def core(groups: tuple) -> Pattern:
    """A point-symmetric placement of the groups' units, so that every group's centroid
    is the array's centre. Each place and its mirror through the centre take one group;
    a group with an odd count needs the centre place, which only an odd total has."""
    groups = check_groups(groups)
    odd = [index for index, count in enumerate(groups) if count % 2]
    if len(odd) > 1:
        names = ", ".join(f"C{index + 1}" for index in odd)
        raise ValueError(f"groups = {list(groups)}: {names} have odd unit counts, and a "
                         f"point-symmetric array has one centre place for one odd group")
    total = sum(groups)
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    columns = total // rows
    places = [None] * total
    if odd:
        places[(total - 1) // 2] = odd[0]

    # Take the pairs of mirrored places from the centre outwards.
    def distance(index: int) -> Fraction:
        row, column = divmod(index, columns)
        return (Fraction(2 * row - rows + 1) ** 2 + Fraction(2 * column - columns + 1) ** 2)

    pairs = sorted(((index, total - 1 - index) for index in range(total // 2)),
                   key=lambda pair: (distance(pair[0]), pair[0]))

    def neighbours(group: int, pair: tuple) -> int:
        found = 0
        for index in pair:
            row, column = divmod(index, columns)
            for other_row, other_column in ((row - 1, column), (row + 1, column),
                                            (row, column - 1), (row, column + 1)):
                if 0 <= other_row < rows and 0 <= other_column < columns:
                    found += places[other_row * columns + other_column] == group
        return found

    # Deal each group its pairs evenly from centre to edge, apart from its own units.
    wanted = [count // 2 for count in groups]
    given = [0] * len(groups)
    for pair in pairs:
        open_groups = [group for group in range(len(groups)) if given[group] < wanted[group]]
        group = min(open_groups, key=lambda group: (Fraction(2 * given[group] + 1, 2 * wanted[group]),
                                                    neighbours(group, pair), group))
        given[group] += 1
        for index in pair:
            places[index] = group
    return Pattern(rows, columns, tuple(places))


def pattern(groups: tuple, dummies: bool) -> Pattern:
    """The core placement, inside a ring of dummy units when dummies is true."""
    inner = core(groups)
    if not dummies:
        return inner
    rows, columns = inner.rows + 2, inner.columns + 2
    places = [DUMMY] * (rows * columns)
    for row in range(inner.rows):
        for column in range(inner.columns):
            places[(row + 1) * columns + column + 1] = inner.at(row, column)
    return Pattern(rows, columns, tuple(places))


def check_unit(w: float, l: float) -> kit.Variant:
    """The kit variant of a unit; a unit the rules or the library's bounds refuse fails,
    naming w or l."""
    variant = kit.cmim(w, l)
    for name, value in (("w", w), ("l", l)):
        if not LEAST_SIDE_UM <= value <= MOST_SIDE_UM:
            raise ValueError(f"{name} = {value} um: a unit side is {LEAST_SIDE_UM:g} to "
                             f"{MOST_SIDE_UM:g} um; under {LEAST_SIDE_UM:g} um its plate and "
                             f"wiring add more than 10 %")
    return variant


@dataclass(frozen=True)
class Unit:
    """The kit cell's MIM and TopMetal1 plate, in its own coordinates (nm)."""
    mim: kdb.Box
    plate: kdb.Box


def unit(cell: kdb.Cell) -> Unit:
    layout = cell.layout()
    found = {}
    for name in ("MIM", "TopMetal1"):
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        if region.count() != 1:
            raise ValueError(f"{cell.name}: {region.count()} {name} shapes, not one")
        found[name] = region.bbox()
    return Unit(found["MIM"], found["TopMetal1"])


def grid(value: int) -> int:
    return -(-value // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Plan:
    """Where the array's parts go (nm): MIM pitch, plate width and the tracks per row."""
    pitch_x: int
    pitch_y: int
    plate_left: int            # plate edges from the MIM's left edge
    plate_right: int
    tracks: tuple              # groups with a track under each row, in track order


def plan(geometry: Unit, layout: Pattern) -> Plan:
    """Space the units so that the plates keep TM1.b and MIM.e, and each row's tracks fit
    in the channel under it, clear of the next row's plates by TM1.b."""
    mim, plate = geometry.mim, geometry.plate
    width = max(PAD, plate.width())
    left = plate.left - (width - plate.width()) // 2 // GRID_NM * GRID_NM
    right = left + width
    overhang = max(0, mim.left - left) + max(0, right - mim.right)
    gap_x = max(rule("MIM.b"), rule("TM1.b") + overhang,
                rule("MIM.e") + max(0, mim.left - left, right - mim.right))
    tracks = tuple(tuple(sorted({layout.at(row, column) for column in range(layout.columns)}
                                - {DUMMY})) for row in range(layout.rows))
    most = max(1, max(len(found) for found in tracks))
    lowest = TRACK_TOP + (most - 1) * TRACK_PITCH + TRACK // 2 + PAD // 2
    gap_y = lowest + rule("TM1.b") + max(0, plate.top - mim.top)
    return Plan(mim.width() + grid(gap_x), mim.height() + grid(gap_y), left - mim.left,
                right - mim.left, tracks)


def draw(top: kdb.Cell, layout: Pattern, variant: kit.Variant) -> Drawn:
    """Place the units, tie each dummy's plates to B, run each group's top plates down to
    its tracks and out to its spine on the left, and join the bottom plates on Metal5."""
    device = kit.place(top, variant)
    geometry = unit(device)
    where = plan(geometry, layout)
    mim = geometry.mim
    groups = sorted(set(layout.places) - {DUMMY})

    # Place the units.
    origins = {}
    for row in range(layout.rows):
        for column in range(layout.columns):
            shift = kdb.Vector(column * where.pitch_x - mim.left, row * where.pitch_y - mim.bottom)
            top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(shift)))
            origins[row, column] = (column * where.pitch_x, row * where.pitch_y)

    # Join each row's bottom plates in one Metal5 sheet, and the rows by a bar.
    enclosure = rule("MIM.c")
    right_edge = (layout.columns - 1) * where.pitch_x + mim.width() + enclosure
    for row in range(layout.rows):
        y = row * where.pitch_y
        geom.box(top, "Metal5", -enclosure, y - enclosure, right_edge, y + mim.height() + enclosure)
    bar = geom.box(top, "Metal5", right_edge, -enclosure, right_edge + BAR,
                   (layout.rows - 1) * where.pitch_y + mim.height() + enclosure)

    # Tie each dummy's plate to its bottom plate through a TopVia1 under its MIM.
    plate_top = geometry.plate.top - mim.bottom
    for (row, column), (x, y) in origins.items():
        if layout.at(row, column) != DUMMY:
            continue
        left, right = x + where.plate_left, x + where.plate_right
        middle = (left + right) // 2 // GRID_NM * GRID_NM
        cut = rule("TV1.a")
        via_top = y - TIE_GAP
        geom.box(top, "TopVia1", middle - cut // 2, via_top - cut, middle + cut // 2, via_top)
        geom.box(top, "Metal5", middle - cut // 2 - rule("TV1.c"),
                 via_top - cut - rule("TV1.c"), middle + cut // 2 + rule("TV1.c"), y)
        geom.box(top, "TopMetal1", left, y - TIE_BAND, right, y + plate_top)

    # Run each live plate down to its group's track under its row.
    reach = {}
    for (row, column), (x, y) in origins.items():
        group = layout.at(row, column)
        if group == DUMMY:
            continue
        slot = where.tracks[row].index(group)
        centre = y - TRACK_TOP - slot * TRACK_PITCH - TRACK // 2
        left, right = x + where.plate_left, x + where.plate_right
        middle = (left + right) // 2 // GRID_NM * GRID_NM
        geom.box(top, "TopMetal1", left, centre - PAD // 2, right, y + plate_top)
        half = rule("TV2.a") // 2
        geom.box(top, "TopVia2", middle - half, centre - half, middle + half, centre + half)
        reach.setdefault((row, group), []).append(middle)

    # Draw each group's tracks out to its spine, innermost spine for C1.
    spine_right = {group: min(0, where.plate_left) - rule("TM1.b") - index * SPINE_PITCH
                   for index, group in enumerate(groups)}
    spans = {}
    for (row, group), middles in sorted(reach.items()):
        slot = where.tracks[row].index(group)
        centre = row * where.pitch_y - TRACK_TOP - slot * TRACK_PITCH - TRACK // 2
        left = spine_right[group] - SPINE
        geom.box(top, "TopMetal2", left, centre - TRACK // 2, max(middles) + PAD // 2,
                 centre + TRACK // 2)
        middle = spine_right[group] - SPINE // 2
        half = rule("TV2.a") // 2
        geom.box(top, "TopVia2", middle - half, centre - half, middle + half, centre + half)
        spans.setdefault(group, []).append(centre)
    buses = {}
    for group in groups:
        low, high = min(spans[group]) - PAD // 2, max(spans[group]) + PAD // 2
        buses[f"C{group + 1}"] = ("TopMetal1", geom.box(
            top, "TopMetal1", spine_right[group] - SPINE, low, spine_right[group], high))
    buses["B"] = ("Metal5", bar)

    devices = []
    for group in groups:
        found = Device(f"C{group + 1}", "B", f"C{group + 1}", "B")
        for (row, column), (x, y) in origins.items():
            if layout.at(row, column) == group:
                found.fingers += 1
                found.xs.append(x + mim.width() / 2)
        devices.append(found)
    return Drawn(devices, buses, top.bbox())
