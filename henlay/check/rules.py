"""Own LU.b and wide-line spacing check.

    python -m henlay.check.rules [SWEEP ...] --build build [--pending signoff/pending]

Reads BUILD/gds/NAME.gds (from henlay.build) for every drawn case and measures two kit
rules of its own; it stands beside the kit's DRC, which signoff runs, and replaces none
of it. A case listed as a miss (henlay:rules:...) may fail, and must not pass.

LU.b: an N+ area is Activ outside NWell that is not covered by pSD, or is covered by an
explicit nSD; a substrate tie is Activ covered by pSD (and no nSD) outside NWell with at
least one Cont on it. Both are read by henlay.check.layers, as the placement checker
reads its rings. Every N+ point must lie within LU.b of a tie. Whether all N+ lies
within a distance R of a tie is decided exactly: N+ less the ties and less each tie edge
swept by R to both sides (KLayout booleans on the nm grid) must lie within R of a tie
vertex, tested in rational arithmetic at the only points where the distance to the
nearest vertex can peak (piece vertices, bisector crossings, circle centres). The
reported distance is the least whole nm R that passes, found by bisection.

Wide-line spacing (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR): the wide part of a
layer is its opening by half the rule's width (the parts wider than that width, as the
kit's deck derives it). Only the edges of the wide part that lie on the layer's outline
are checked, against every outline edge of the layer facing them from outside (another
polygon or a notch). A rule is broken by a band: the union of the gaps narrower than
the rule's space between a wide edge and the outline it faces (projection metric), so
a jog in either line does not split it. The band's run is the length of the wide edges
along it that face one way, overlaps counted once, and it must not exceed the rule's
run; the space of a band is its least gap. Beside the bands, the smallest space over a
straight parallel run longer than the rule's run is measured up to 1 um above the rule's
space, and the smaller of the two is reported with its rule.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from henlay import sweep
from henlay.check.layers import diffusions, region
from henlay.check.placement import Unreadable, read
from henlay.tech import rule

# The wide-line rules: (layer, rule name in the kit's report, keys of space, width, run).
WIDE_RULES = (
    [("Metal1", "M1.e", "M1.e", "M1.e_w", "M1.e_cr"),
     ("Metal1", "M1.f", "M1.f", "M1.f_w", "M1.f_cr")]
    + [(f"Metal{n}", f"M{n}.e", "Mn.e", "Mn.e_w", "Mn.e_cr") for n in range(2, 6)]
    + [(f"Metal{n}", f"M{n}.f", "Mn.f", "Mn.f_w", "Mn.f_cr") for n in range(2, 6)]
    + [("TopMetal2", "TM2.bR", "TM2.bR", "TM2.bR_w", "TM2.bR_cr")]
)
# A space up to this far (nm) above the rule's space is measured and reported.
REACH_NM = 1000


def um(nm: float) -> str:
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


@dataclass
class Space:
    """The smallest space beside a wide line under one rule, or none found."""
    layer: str
    name: str                  # the rule as the kit's deck reports it, e.g. M3.e
    limit: int                 # nm
    space: int = None          # nm, None when no space lies within REACH_NM of the rule
    where: tuple = None        # (x, y) nm, the middle of the smallest space
    run: int = None            # nm, the parallel run that holds it

    @property
    def margin(self) -> int:
        return self.space - self.limit

    @property
    def text(self) -> str:
        return f"{um(self.space)} um on {self.layer} ({self.name} {um(self.limit)})"


@dataclass
class Report:
    """The verdict on one layout: faults and the two figures."""
    name: str
    faults: list = field(default_factory=list)
    lu_b: float = None         # nm, rounded up; None without N+ outside NWell, inf without a tie
    lu_b_where: tuple = None   # (x, y) nm of the farthest N+ point
    measured: bool = False     # both checks ran
    wide_layers: list = field(default_factory=list)     # layers with a wide line
    spaces: list = field(default_factory=list)          # Space, one per rule with a wide line

    @property
    def ok(self) -> bool:
        return not self.faults

    @property
    def worst_space(self):
        found = [space for space in self.spaces if space.space is not None]
        return min(found, key=lambda space: space.margin) if found else None

    @property
    def figures(self) -> str:
        if not self.measured:
            return "not measured"
        if self.lu_b is None:
            lu_b = "LU.b: no N+ outside NWell"
        elif math.isinf(self.lu_b):
            lu_b = "LU.b: no substrate tie"
        else:
            lu_b = "LU.b worst {} um at ({}, {}) um".format(
                um(self.lu_b), *map(um, self.lu_b_where))
        worst = self.worst_space
        if worst:
            wide = f"wide-line space worst {worst.text}"
        elif self.wide_layers:
            wide = (f"wide lines on {', '.join(self.wide_layers)}, no space beside them "
                    f"within {um(REACH_NM)} um of their rules")
        else:
            wide = "no wide line"
        return f"{lu_b}; {wide}"

    @property
    def why(self) -> str:
        return "; ".join(self.faults + [self.figures])

    def fail(self, text: str) -> None:
        self.faults.append(text)


# LU.b: the largest distance from an N+ point to its nearest tie.

def latchup_areas(layout: kdb.Layout, top: kdb.Cell) -> tuple:
    """(N+ outside NWell, substrate ties with a contact, tie Activ without one)."""
    found = diffusions(layout, top)
    ties = found.substrate_tie.overlapping(region(layout, top, "Cont"))
    return found.nplus, ties, found.substrate_tie - ties


def sweeps(ties: kdb.Region, reach: int) -> kdb.Region:
    """Every tie edge swept by `reach` to both sides: the points within `reach` of the
    edge whose foot lies on it. A slanted edge's sweep is rounded to the nm grid,
    towards the edge."""
    swept = kdb.Region()
    for edge in ties.edges().each():
        if edge.dx() == 0 or edge.dy() == 0:
            across = (0, reach) if edge.dy() == 0 else (reach, 0)
            swept.insert(kdb.Box(edge.p1, edge.p2).enlarged(*across))
            continue
        scale = reach / edge.length()
        shift = kdb.Vector(int(-edge.dy() * scale), int(edge.dx() * scale))
        swept.insert(kdb.Polygon([edge.p1 - shift, edge.p2 - shift, edge.p2 + shift,
                                  edge.p1 + shift]))
    return swept


def corners(ties: kdb.Region) -> list:
    """The vertices of the tie polygons, holes included."""
    found = set()
    for polygon in ties.each():
        found.update((p.x, p.y) for p in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            found.update((p.x, p.y) for p in polygon.each_point_hole(hole))
    return sorted(found)


def bisector(a: tuple, b: tuple) -> tuple:
    """(p, q, r) with p x + q y = r on the points equidistant from a and b."""
    return 2 * (b[0] - a[0]), 2 * (b[1] - a[1]), b[0] ** 2 + b[1] ** 2 - a[0] ** 2 - a[1] ** 2


def candidates(piece: list, sites: list):
    """The points of a convex piece where the distance to the nearest site can be
    largest: its vertices, the crossings of its edges with the bisector of two sites,
    and the centres of circles through three sites that lie in the piece."""
    yield from ((Fraction(x), Fraction(y)) for x, y in piece)
    edges = list(zip(piece, piece[1:] + piece[:1]))
    for index, a in enumerate(sites):
        for b in sites[index + 1:]:
            p, q, r = bisector(a, b)
            for (ux, uy), (wx, wy) in edges:
                slope = p * (wx - ux) + q * (wy - uy)
                if slope:
                    t = Fraction(r - p * ux - q * uy, slope)
                    if 0 <= t <= 1:
                        yield ux + t * (wx - ux), uy + t * (wy - uy)
    for index, a in enumerate(sites):
        for other, b in enumerate(sites[index + 1:], index + 1):
            p1, q1, r1 = bisector(a, b)
            for c in sites[other + 1:]:
                p2, q2, r2 = bisector(a, c)
                det = p1 * q2 - p2 * q1
                if det:
                    point = (Fraction(r1 * q2 - r2 * q1, det), Fraction(p1 * r2 - p2 * r1, det))
                    if inside(point, edges):
                        yield point


def inside(point: tuple, edges: list) -> bool:
    """Whether a point lies in a convex polygon given by its edges, boundary included."""
    signs = {(wx - ux) * (point[1] - uy) - (wy - uy) * (point[0] - ux) > 0
             for (ux, uy), (wx, wy) in edges
             if (wx - ux) * (point[1] - uy) - (wy - uy) * (point[0] - ux) != 0}
    return len(signs) <= 1


def uncovered(nplus: kdb.Region, ties: kdb.Region, sites: list, reach: int):
    """A point of the N+ area farther than `reach` from every tie, or None, exactly.

    A point outside the ties and outside every edge's sweep lies within `reach` of a
    tie only if it lies within `reach` of a tie vertex; the distance to the nearest
    vertex is largest on a convex piece at one of its candidate points.
    """
    rest = nplus - ties - sweeps(ties, reach)
    reach2 = reach * reach
    for polygon in rest.decompose_convex_to_region().each():
        piece = [(p.x, p.y) for p in polygon.each_point_hull()]
        box = polygon.bbox()
        centre, radius = box.center(), math.hypot(box.width(), box.height()) / 2
        near = [(x, y) for x, y in sites
                if math.hypot(x - centre.x, y - centre.y) <= reach + radius + 1]
        if not near:
            return piece[0]
        for point in candidates(piece, near):
            if min((point[0] - x) ** 2 + (point[1] - y) ** 2 for x, y in near) > reach2:
                return point
    return None


def farthest(nplus: kdb.Region, ties: kdb.Region) -> tuple:
    """(distance, (x, y)) in nm: the largest distance from an N+ point to its nearest
    tie, rounded up to the nm, and a point of the N+ area within 1 nm of it."""
    sites = corners(ties)
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    witness = uncovered(nplus, ties, sites, low)
    while high - low > 1:
        middle = (low + high) // 2
        point = uncovered(nplus, ties, sites, middle)
        if point is None:
            high = middle
        else:
            low, witness = middle, point
    return high, (round(witness[0]), round(witness[1]))


def check_latchup(report: Report, layout: kdb.Layout, top: kdb.Cell) -> None:
    nplus, ties, bare = latchup_areas(layout, top)
    if nplus.is_empty():
        return
    limit = rule("LU.b")
    if ties.is_empty():
        report.lu_b = math.inf
        box = nplus.bbox()
        bare_text = (f"; pSD Activ without Cont at {um(bare.bbox().left)}, "
                     f"{um(bare.bbox().bottom)} um is not a tie" if not bare.is_empty() else "")
        report.fail(f"LU.b: N+ Activ outside NWell (from {um(box.left)}, {um(box.bottom)} um) "
                    f"and no substrate tie (pSD Activ with a Cont){bare_text}")
        return
    distance, where = farthest(nplus, ties)
    report.lu_b, report.lu_b_where = distance, where
    if distance > limit:
        report.fail("LU.b: N+ at ({}, {}) um is {} um from the nearest substrate tie, "
                    "above {} um".format(*map(um, where), um(distance), um(limit)))


# Wide-line spacing.

def run_of(edges: kdb.Edges) -> int:
    """The longest total length (nm) of the edges that face one way, overlaps once."""
    ways = {}
    for edge in edges.each():
        step = math.gcd(edge.dx(), edge.dy())
        ways.setdefault((edge.dx() // step, edge.dy() // step), kdb.Edges()).insert(edge)
    return max(int(group.merged().length()) for group in ways.values())


def bands(beside: kdb.Edges, outline: kdb.Edges, limit: int) -> list:
    """(run in nm, edge pair of the least gap) of every band of gaps narrower than
    `limit` beside a wide edge.

    A band is the union of the gaps between each wide edge and the outline it faces, so
    the pieces a jog makes on either side stay in one band.
    """
    pairs = beside.separation_check(outline, limit, False, kdb.Metrics.Projection, 90,
                                    None, None)
    found, counted = [], 0
    for band in pairs.polygons().merged().each():
        inner = pairs.inside(kdb.Region(band))
        counted += inner.count()
        found.append((run_of(inner.first_edges()),
                      min(inner.each(), key=lambda pair: pair.distance())))

    # Refuse to judge a gap that fell outside every band.
    if counted < pairs.count():
        raise RuntimeError(f"{pairs.count() - counted} of {pairs.count()} gaps narrower "
                           f"than {limit} nm lie in no band")
    return found


def straight(beside: kdb.Edges, outline: kdb.Edges, limit: int, run: int):
    """(space in nm, its run in nm, edge pair) of the smallest space up to REACH_NM
    above `limit` over one straight parallel run longer than `run`, or None."""
    pairs = beside.separation_check(outline, limit + REACH_NM, False,
                                    kdb.Metrics.Projection, 90, run + 1, None)
    least = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if least is None:
        return None
    return least.distance(), int(least.first.length()), least


def check_wide(report: Report, layout: kdb.Layout, top: kdb.Cell) -> None:
    for layer, name, space_key, width_key, run_key in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        width, run, limit = rule(width_key), rule(run_key), rule(space_key)
        # Keep the parts wider than `width`: a line exactly `width` wide vanishes.
        wide = metal.sized(-(width // 2)).sized(width // 2)
        if wide.is_empty():
            continue
        if layer not in report.wide_layers:
            report.wide_layers.append(layer)
        outline = metal.edges()
        beside = wide.edges() & outline

        # Take the smallest of the straight space and the bands too long for the rule.
        found = Space(layer, name, limit)
        candidates = [straight(beside, outline, limit, run)]
        candidates += [(pair.distance(), length, pair)
                       for length, pair in bands(beside, outline, limit) if length > run]
        for space, length, pair in filter(None, candidates):
            if found.space is None or space < found.space:
                centre = pair.bbox().center()
                found.space, found.run, found.where = space, length, (centre.x, centre.y)
        report.spaces.append(found)
        if found.space is not None and found.space < limit:
            report.fail("{}: space {} um beside a {} line wider than {} um over a run of {} "
                        "um, above {} um, at ({}, {}) um; needs {} um".format(
                            name, um(found.space), layer, um(width), um(found.run), um(run),
                            *map(um, found.where), um(limit)))


def judge(name: str, gds: Path) -> Report:
    """The verdict on one GDS whose top cell must be `name`."""
    report = Report(name)
    try:
        layout, top = read(gds)
    except Unreadable as error:
        report.fail(str(error))
        return report
    if top.name != name:
        report.fail(f"the top cell of {gds} is {top.name}, expected {name}")
    check_latchup(report, layout, top)
    check_wide(report, layout, top)
    report.measured = True
    return report


def check_case(case: sweep.Case, build: Path) -> Report:
    """The verdict on one drawn case of a sweep, from BUILD/gds/NAME.gds."""
    try:
        return judge(case.name, Path(build) / "gds" / f"{case.name}.gds")
    except Exception as error:  # a crash fails the case
        report = Report(case.name)
        report.fail(f"cannot check: {type(error).__name__}: {error}")
        return report


def worst_cases(values: dict, worst) -> str:
    """The first case at the worst value, and how many more share it."""
    names = [name for name, value in values.items() if value == worst]
    more = f" (and {len(names) - 1} more cases)" if len(names) > 1 else ""
    return names[0] + more


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="henlay.check.rules",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("sweep", nargs="*", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--pending", type=Path, default=sweep.PENDING)
    args = parser.parse_args(argv)

    try:
        paths, cases, faults = sweep.load_checked(args.sweep, args.pending)
    except ValueError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    drawn = [case for case in cases if case.drawn]
    print(f"rules: {len(drawn)} drawn cases; {len(cases) - len(drawn)} refused cases have no "
          f"layout; LU.b {um(rule('LU.b'))} um, wide-line rules "
          f"{', '.join(dict.fromkeys(name for _, name, *_ in WIDE_RULES))}", flush=True)

    # Judge each case, keeping the worst figures over the sweep.
    tally = sweep.Tally("rules")
    lu_b, spaces, wide_cases = {}, {}, 0
    for case in drawn:
        report = check_case(case, args.build)
        line = tally.judge(case, report.ok, report.why)
        print(line if report.figures in line else f"{line}: {report.figures}", flush=True)
        if report.lu_b is not None:
            lu_b[case.name] = report.lu_b
        wide_cases += bool(report.wide_layers)
        if report.worst_space:
            spaces[case.name] = report.worst_space
    for fault in faults:
        print(f"FAIL {fault}")
    print(tally.summary())

    # Print the worst figures over the sweep, with the cases that have them.
    if lu_b:
        worst = max(lu_b.values())
        print(f"rules: worst LU.b distance {um(worst)} um (LU.b {um(rule('LU.b'))}) in "
              f"{worst_cases(lu_b, worst)}")
    else:
        print("rules: worst LU.b distance: no case has N+ outside NWell")
    if spaces:
        worst = min(spaces.values(), key=lambda space: space.margin)
        margins = {name: space.margin for name, space in spaces.items()}
        print(f"rules: worst wide-line space {worst.text} in "
              f"{worst_cases(margins, worst.margin)}")
    elif wide_cases:
        print(f"rules: worst wide-line space: {wide_cases} cases have wide lines, none with a "
              f"space within {um(REACH_NM)} um of its rule")
    else:
        print("rules: worst wide-line space: no wide line in any case")
    return 0 if drawn and not tally.faults and not faults else 1


if __name__ == "__main__":
    sys.exit(main())
