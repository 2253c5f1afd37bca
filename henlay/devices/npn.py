"""npn13G2 row drawer."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from henlay import geom, kit
from henlay.cell import Drawn
from henlay.devices import ring
from henlay.devices.mos import Device
from henlay.tech import DC_LIMITS, LAYERS, MAX_LINE_UM, RULES, rule, up

# The kit's npn13G2 carries 3 mA a um2 of emitter at most (its PCell's Iarea).
IAREA_MA_UM2 = 3.0
EMITTER_UM2 = 0.9 * 0.07
RISER_W = 300               # Metal3 riser from a pin to its bus
PAD = 240                   # via stack pads' height: clears the emitter pin by Mn.b
BUS_W = 300
BUS_SPACE = 300
BUS_GAP = 600               # from the devices' rings to the first bus
STRAP_W = 300               # Metal1 strap from a pin to the ring


@dataclass(frozen=True)
class Pins:
    """Where an npn13G2's parts lie in its own cell (nm)."""
    outer: kdb.Box             # the ring's outer Activ edge
    hole: kdb.Box              # the ring's inner Activ edge
    collector: kdb.Box         # Metal1 pin
    base: kdb.Box              # Metal1 pin
    emitter: kdb.Box           # Metal2 pin
    emitter_bars: tuple        # Metal1 under the emitter pin
    windows: tuple             # emitter windows

    @property
    def width(self) -> int:
        return self.outer.width()


def pins(cell: kdb.Cell) -> Pins:
    """Read the pins from the kit cell's own pin shapes and labels."""
    layout = cell.layout()

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    labels = {}
    texts = layout.layer(*LAYERS["TEXT"])
    for shape in cell.each_shape(texts):
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp.to_p()
    rings = [p for p in region("Activ").each() if p.holes() == 1]
    if len(rings) != 1 or not {"C", "B", "E"} <= set(labels):
        raise ValueError(f"{cell.name}: no single Activ ring with C, B and E labels")
    hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
    found = {}
    for name, metal in (("C", "Metal1.pin"), ("B", "Metal1.pin"), ("E", "Metal2.pin")):
        boxes = [p.bbox() for p in region(metal).each() if p.bbox().contains(labels[name])]
        if len(boxes) != 1:
            raise ValueError(f"{cell.name}: no single {metal} pin under label {name}")
        found[name] = boxes[0]
    bars = tuple(p.bbox() for p in region("Metal1").each()
                 if p.bbox().overlaps(found["E"]) and p.bbox() not in (found["C"], found["B"]))
    windows = tuple(p.bbox() for p in region("EmWind").each())
    return Pins(rings[0].bbox(), hole, found["C"], found["B"], found["E"], bars, windows)


@dataclass
class Row:
    """A row of npn13G2 devices of nx emitters, their rings shared side by side."""
    nx: int
    devices: list              # device name per place, left to right; "" = dummy
    nets: dict                 # device name -> (collector, base, emitter) nets
    above: list                # bus nets over the row, nearest first
    below: list                # bus nets under the row, nearest first
    rail: str = "VSS"          # substrate ring and every dummy terminal
    strapped: set = field(default_factory=set)   # nets strapped to the ring in Metal1
    strip: str = ""            # a net joined through its emitter pins by one Metal2 strip
    currents: dict = field(default_factory=dict)  # net -> DC current of its bus, mA
    collector_ma: float = 0.0  # the largest collector current of one device


def check_current(row: Row) -> None:
    """Refuse a device current above the kit's Iarea, naming the current."""
    most = row.nx * EMITTER_UM2 * IAREA_MA_UM2
    if row.collector_ma > most:
        raise ValueError(
            f"current: a device carries {row.collector_ma:.3g} mA, above the "
            f"{most:.3g} mA of its {row.nx} emitter(s) at the kit's {IAREA_MA_UM2:g} mA "
            f"a um2 of emitter; lower the current or raise Nx")


def width(current_ma: float, metal: str, least: int, what: str) -> int:
    need = up(current_ma / DC_LIMITS[metal] * 1000)
    if need > MAX_LINE_UM * 1000:
        raise ValueError(f"current: {what} carries {current_ma:.3g} mA, which needs "
                         f"{need / 1000:g} um of {metal}, above the widest line drawn, "
                         f"{MAX_LINE_UM:g} um")
    return max(least, need)


def cuts(current_ma: float) -> int:
    return max(2, math.ceil(round(current_ma / DC_LIMITS["Via1"], 9)))


def via_span(count: int) -> int:
    """The width of a row of `count` cuts."""
    return count * rule("V1.a") + (count - 1) * max(rule("V1.b"), rule("Vn.b"))


def via_stack(cell: kdb.Cell, x: int, y: int, low: str, high: str, count: int,
              bound: kdb.Box = None) -> int:
    """A row of `count` cuts at each level from metal `low` up to `high`, centred at
    (x, y), with pads on the metals above `low`; returns the pads' width. The cuts must
    lie within `bound` (the pin under them) with their end caps."""
    order = ["Metal1", "Metal2", "Metal3"]
    vias = {"Metal1": "Via1", "Metal2": "Via2"}
    size, span = rule("V1.a"), via_span(count)
    first = x - span // 2 // 5 * 5
    if bound is not None and (first - rule("V1.c1") < bound.left
                              or first + span + rule("V1.c1") > bound.right):
        raise ValueError(f"current: {count} cuts do not fit across a {bound.width() / 1000:g} "
                         f"um pin; lower the current or raise Nx")
    pitch = size + max(rule("V1.b"), rule("Vn.b"))
    for metal in order[order.index(low):order.index(high)]:
        for index in range(count):
            x0 = first + index * pitch
            geom.box(cell, vias[metal], x0, y - size // 2, x0 + size, y + size // 2)
    pad = span + 2 * rule("Mn.c1")
    # Keep the pads' area at Mn.d or more.
    height = max(PAD, -(-round(RULES["Mn.d"] * 1e6 / pad) // 10) * 10)
    for metal in order[order.index(low) + 1:order.index(high) + 1]:
        geom.box(cell, metal, first - rule("Mn.c1"), y - height // 2,
                 first + span + rule("Mn.c1"), y + height // 2)
    return pad


def draw(top: kdb.Cell, row: Row) -> Drawn:
    """Draw the row with its devices' rings shared, the pins risen in Metal3 to Metal2
    buses over and under the row, and every dummy terminal on the rail."""
    check_current(row)
    variant = kit.npn13g2(row.nx)
    device = kit.place(top, variant)
    geometry = pins(device)
    pitch = geometry.width - (geometry.hole.left - geometry.outer.left)

    # Place the devices and the ring of each, shared with its neighbours.
    origin = []
    for index, name in enumerate(row.devices):
        shift = kdb.Vector(index * pitch - geometry.outer.left, -geometry.outer.bottom)
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(shift)))
        origin.append(shift)
        ring.draw(top, geometry.hole.moved(shift), geometry.hole.left - geometry.outer.left,
                  "substrate")
    extent = kdb.Box(0, 0, (len(row.devices) - 1) * pitch + geometry.width,
                     geometry.outer.height())

    # Rate the risers and joins from the largest current of a device, and set the
    # risers' columns apart by a pad, a riser and Mn.b.
    emitter_ma = row.collector_ma * 1.05
    riser = width(emitter_ma, "Metal3", RISER_W, "a riser")
    count = cuts(emitter_ma)
    pad = via_span(count) + 2 * rule("Mn.c1")
    spread = -(-(pad // 2 + riser // 2 + rule("Mn.b")) // 10) * 5

    # Place the buses over and under the row.
    def bus_width(net):
        return width(row.currents.get(net, 0.0), "Metal2", BUS_W, f"the {net} bus")

    places, y = {}, extent.top + BUS_GAP
    for net in row.above:
        places[net] = (y, y + bus_width(net))
        y += bus_width(net) + BUS_SPACE
    y = extent.bottom - BUS_GAP
    for net in row.below:
        places[net] = (y - bus_width(net), y)
        y -= bus_width(net) + BUS_SPACE
    left, right = extent.left, extent.right
    buses = {net: ("Metal2", geom.box(top, "Metal2", left, y0, right, y1))
             for net, (y0, y1) in places.items()}

    # Rise each pin of a live device to its bus; strap dummies and strapped nets to the
    # ring in Metal1.
    strip, landings = [], {}
    for name, shift in zip(row.devices, origin):
        # Take the pins from top to bottom: collector, emitter, base.
        collector, base, emitter = row.nets[name] if name else (row.rail,) * 3
        terminals = (collector, emitter, base)
        sides = columns(row, terminals)
        pins_here = (("C", geometry.collector.moved(shift), "Metal1"),
                     ("E", geometry.emitter.moved(shift), "Metal2"),
                     ("B", geometry.base.moved(shift), "Metal1"))
        hole = geometry.hole.moved(shift)
        for (part, box, metal), net, side in zip(pins_here, terminals, sides):
            dx = side * spread
            if net == row.rail or net in row.strapped:
                strap(top, part, box, hole, geometry.emitter_bars, shift)
                continue
            if net == row.strip:
                strip.append(box)
                continue
            x = (box.left + box.right) // 2 // 5 * 5 + dx
            y = (box.bottom + box.top) // 2 // 5 * 5
            via_stack(top, x, y, metal, "Metal3", count, box)
            y0, y1 = places[net]
            end = (y0 + y1) // 2 // 5 * 5
            geom.box(top, "Metal3", x - riser // 2, min(y, end), x + riser // 2, max(y, end))
            landings.setdefault(net, []).append(x)
    # Land the risers on their buses; risers closer than a pad and Vn.b share one row of
    # cuts and a Metal3 bar.
    for net, xs in landings.items():
        y0, y1 = places[net]
        end = (y0 + y1) // 2 // 5 * 5
        groups = []
        for x in sorted(xs):
            if groups and x - groups[-1][-1] < pad + rule("Vn.b"):
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            via_stack(top, group[0], end, "Metal2", "Metal3", count)
            if len(group) > 1:
                geom.box(top, "Metal3", group[0], end - PAD // 2, group[-1] + riser // 2,
                         end + PAD // 2)
    if strip:
        height = min(box.height() for box in strip)
        bottom = strip[0].bottom
        buses[row.strip] = ("Metal2", geom.box(top, "Metal2", strip[0].left, bottom,
                                               strip[-1].right, bottom + height))
    buses[row.rail] = ("Metal1", ring_side(top, extent, geometry))

    devices = {}
    for name, shift in zip(row.devices, origin):
        if not name:
            continue
        collector, base, emitter = row.nets[name]
        found = devices.setdefault(name, Device(name, collector, base, emitter))
        found.fingers += 1
        found.xs.append(shift.x + geometry.outer.center().x)
    return Drawn(list(devices.values()), buses, top.bbox())


def columns(row: Row, terminals: tuple) -> tuple:
    """A column (-1 left, +1 right) for the riser of each of the collector, emitter and
    base nets (top to bottom), so that no riser passes a pad of its own column."""
    risen = [None if net in (row.rail, row.strip) or net in row.strapped
             else (1 if net in row.above else -1) for net in terminals]
    for choice in ((-1, 1, -1), (-1, -1, 1), (1, -1, -1), (-1, 1, 1), (1, 1, -1), (1, -1, 1),
                   (-1, -1, -1), (1, 1, 1)):
        clash = False
        for index, way in enumerate(risen):
            if way is None:
                continue
            passed = range(index) if way == 1 else range(index + 1, 3)
            clash |= any(risen[other] is not None and choice[other] == choice[index]
                         for other in passed)
        if not clash:
            return choice
    raise ValueError(f"no two columns take the risers of {terminals}")


def strap(top: kdb.Cell, part: str, box: kdb.Box, hole: kdb.Box, bars: tuple,
          shift: kdb.Vector) -> None:
    """Join a pin to the ring around its device in Metal1: the collector up, the base
    down, the emitter's Metal1 bars out to the ring's left side."""
    middle = (box.left + box.right) // 2 // 5 * 5
    if part == "C":
        geom.box(top, "Metal1", middle - STRAP_W // 2, box.bottom, middle + STRAP_W // 2,
                 hole.top + 1)
    elif part == "B":
        geom.box(top, "Metal1", middle - STRAP_W // 2, hole.bottom - 1,
                 middle + STRAP_W // 2, box.top)
    else:
        for bar in bars:
            bar = bar.moved(shift)
            geom.box(top, "Metal1", hole.left - 1, bar.bottom, bar.right, bar.top)
            break


def ring_side(top: kdb.Cell, extent: kdb.Box, geometry: Pins) -> kdb.Box:
    """The ring's lower side along the whole row, for the rail's label."""
    width = geometry.hole.bottom - geometry.outer.bottom
    return kdb.Box(extent.left, extent.bottom, extent.right, extent.bottom + width)
