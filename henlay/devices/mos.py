"""Own sg13_lv_nmos / sg13_lv_pmos row drawer."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from henlay import geom
from henlay.cell import Drawn
from henlay.tech import CONT_MA, DC_LIMITS, MAX_L_UM, MAX_LINE_UM, MAX_W_UM, rule, to_nm, up

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
DUMMIES = ("DUML", "DUMR")
# A diffusion break between two islands of a row.
BREAK = "|"

# Derived pitches (nm), each from its rules.
CONT = rule("Cnt.a")
END_REGION = rule("Cnt.c") + CONT + rule("Cnt.f")        # outer S/D: 340 >= Act.c
INNER_REGION = 2 * rule("Cnt.f") + CONT                   # shared S/D between gates: 380
STRIP_W = rule("V1.a") + 2 * rule("V1.c")                 # M1 strip that takes a Via1: 210
PAD = rule("V1.a") + 2 * rule("V1.c1")                    # Metal1 pad of a Via1: 290
HEAD = CONT + 2 * rule("Cnt.d")                           # poly contact head: 300
# Gate contact above the row: Cnt.e (0.14) to Activ, and Metal1 stub to the S/D
# strips' top end at least M1.b even straight above, so 0.22 um.
GATE_CONT_GAP = 220
BUS_W = 300                                               # Metal2 bus, >= M2.a, holds a Via1
BUS_SPACE = 250                                           # >= M2.b and M2.e
TIE_H = CONT + 2 * rule("Cnt.c")                          # tie Activ height: 300
WIDE_M1 = 300                                             # a wider Metal1 line takes M1.e
MIN_W_UM = (CONT + 2 * rule("Cnt.c")) / 1000              # one contact must fit a finger


def check_mos(w: float, l: float, kind: str = "nmos", names: tuple = ("w", "l")) -> None:
    """Refuse a finger that the drawer can't draw legally, naming parameter and rule."""
    if kind not in MODELS:
        raise ValueError(f"type = {kind!r}: must be one of {sorted(MODELS)}")
    width, length = names
    for name, v in ((width, w), (length, l)):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ValueError(f"{name} = {v!r}: must be a number in um")
        to_nm(v, name)
    if l < rule("Gat.a") / 1000:
        raise ValueError(f"{length} = {l} um is below rule Gat.a1/Gat.a2 "
                         f"(min {rule('Gat.a') / 1000} um)")
    if l > MAX_L_UM:
        raise ValueError(f"{length} = {l} um is above the library's max {MAX_L_UM} um")
    if w < MIN_W_UM:
        raise ValueError(
            f"{width} = {w} um is below {MIN_W_UM} um: rules Cnt.a + 2 x Cnt.c, one contact "
            f"per finger")
    if w > MAX_W_UM:
        raise ValueError(f"{width} = {w} um is above the library's max {MAX_W_UM} um per finger")


def check_current(current) -> None:
    """Refuse a rated current (uA) that is not a finite number of at least 0."""
    if (not isinstance(current, (int, float)) or isinstance(current, bool)
            or not math.isfinite(current) or current < 0):
        raise ValueError(f"current = {current!r}: must be a finite number of uA, at least 0")


@dataclass
class Device:
    """One netlist device made of one or more fingers of the row."""
    name: str
    d: str
    g: str
    s: str
    fingers: int = 0
    xs: list = field(default_factory=list)   # finger centre x (nm), for centroids


@dataclass
class Row:
    kind: str                 # "nmos" or "pmos"
    w: float                  # um per finger
    l: float                  # um
    fingers: list             # device name per finger, left to right; "" = end dummy
    regions: list             # net of each diffusion region, len(fingers) + 1
    gates: dict               # device name -> gate net
    devices: dict             # device name -> (drain net, source net)
    rail: str                 # source rail and bulk tie (VSS for nmos, VDD for pmos)
    substrate: str = ""       # pmos only: net of the ptap under the NWell
    currents: dict = field(default_factory=dict)   # net -> DC current of its bus, mA
    finger_ma: float = 0.0    # the largest DC current of one finger, mA
    dummy_names: tuple = DUMMIES   # name of each dummy, left to right


@dataclass(frozen=True)
class Rating:
    """Line widths (nm) and cut counts that carry the row's currents."""
    strip: int                # Metal1 strip over each diffusion column
    cuts: int                 # Via1 cuts from a drain strip to Metal2
    riser: int                # Metal2 line from a drain's cuts to its bus
    buses: dict               # net -> Metal2 bus width
    tie: int                  # Metal1 height of the rail's tie strip


@dataclass
class Plan:
    """Where a row's fingers and diffusion regions lie in x (nm)."""
    gates: list               # left edge of each finger, breaks left out
    centres: list             # contact column centre of each region
    islands: list             # (x0, x1) of each Activ island
    sides: list               # (left, right) region index of each finger

    @property
    def extent(self) -> int:
        return self.islands[-1][1]


def plan(fingers: list, l: int, spacing: int = None) -> Plan:
    """Place fingers at one pitch within an island, islands `spacing` apart (Act.b by
    default)."""
    spacing = rule("Act.b") if spacing is None else spacing
    found = Plan([], [], [], [])
    start = x = 0
    first = True
    for name in list(fingers) + [BREAK]:
        if name == BREAK:
            found.centres.append(x + rule("Cnt.f") + CONT // 2)
            end = x + END_REGION
            found.islands.append((start, end))
            start = x = end + spacing
            first = True
            continue
        if first:
            found.centres.append(start + rule("Cnt.c") + CONT // 2)
            left = start + END_REGION
        else:
            found.centres.append(x + rule("Cnt.f") + CONT // 2)
            left = x + INNER_REGION
        index = len(found.centres) - 1
        found.gates.append(left)
        found.sides.append((index, index + 1))
        x = left + l
        first = False
    return found


def check_nets(row: Row) -> None:
    check_mos(row.w, row.l, row.kind)
    fingers = [name for name in row.fingers if name != BREAK]
    if not fingers:
        raise ValueError("a row needs at least one finger")
    if row.fingers[0] == BREAK or row.fingers[-1] == BREAK or any(
            a == b == BREAK for a, b in zip(row.fingers, row.fingers[1:])):
        raise ValueError("a diffusion break must stand between two fingers")
    islands = row.fingers.count(BREAK) + 1
    if len(row.regions) != len(fingers) + islands:
        raise ValueError(f"{len(fingers)} fingers in {islands} islands need "
                         f"{len(fingers) + islands} diffusion regions, got {len(row.regions)}")
    layout = plan(row.fingers, to_nm(row.l, "l"))
    last = len(fingers) - 1
    alone = island_members(row.fingers)
    if fingers.count("") > len(row.dummy_names):
        raise ValueError(f"{fingers.count('')} dummies need as many names, got "
                         f"{len(row.dummy_names)}")
    for index, (device, (left, right)) in enumerate(zip(fingers, layout.sides)):
        nets = (row.regions[left], row.regions[right])
        if device == "":
            if index not in (0, last) and alone[index] != 1:
                raise ValueError(f"dummy finger {index} is neither at a row end nor alone on "
                                 f"an island")
            if nets != (row.rail, row.rail):
                raise ValueError(f"dummy finger {index}: both diffusions must be the rail "
                                 f"{row.rail}, so that no voltage lies across it; got "
                                 f"{nets[0]}/{nets[1]}")
            continue
        if device not in row.devices or device not in row.gates:
            raise ValueError(f"finger {index}: device {device!r} has no terminals")
        drain, source = row.devices[device]
        if set(nets) != {drain, source}:
            raise ValueError(f"finger {index} of {device}: regions {nets[0]}/{nets[1]} are "
                             f"not its drain {drain} and source {source}")
        if row.gates[device] == row.rail:
            raise ValueError(f"device {device}: a gate on the rail is drawn only as an end dummy")
    if row.kind == "pmos" and not row.substrate:
        raise ValueError("a pmos row needs a substrate net for its ptap")


def island_members(fingers: list) -> list:
    """The number of fingers on the island of each finger, breaks left out."""
    counts, current = [], []
    for name in list(fingers) + [BREAK]:
        if name == BREAK:
            counts += [len(current)] * len(current)
            current = []
        else:
            current.append(name)
    return counts


def break_space(strip: int) -> int:
    """The Activ space between islands that keeps the strips beside a break apart."""
    space = rule("M1.e") if strip > WIDE_M1 else rule("M1.b")
    edge = rule("Cnt.c") + CONT // 2
    return max(rule("Act.b"), strip + space - 2 * edge)


def _width(current_ma: float, metal: str, least: int, what: str) -> int:
    """The width (nm) that carries a current on a metal, at least `least`."""
    need = up(current_ma / DC_LIMITS[metal] * 1000)
    width = max(least, need)
    if width > MAX_LINE_UM * 1000:
        raise ValueError(
            f"current: {what} carries {current_ma:.3g} mA, which needs {need / 1000:g} um of "
            f"{metal} at the kit's {DC_LIMITS[metal]:g} mA/um (technology LEF), above the "
            f"widest line drawn, {MAX_LINE_UM:g} um; lower the current or split the cell")
    return width


def rate(row: Row) -> Rating:
    """Size strips, cuts, buses and the tie strip from the row's currents; refuse a
    row that cannot carry them, naming the current and the limit."""
    pitch = to_nm(row.l, "l") + INNER_REGION
    region_ma = 2 * row.finger_ma
    contacts = len(contact_row(0, to_nm(row.w, "w")))
    if region_ma > contacts * CONT_MA:
        raise ValueError(
            f"current: a diffusion column carries {region_ma:.3g} mA through {contacts} "
            f"contacts, above the kit's {CONT_MA:g} mA a contact (JMAXCNT); use a wider w or a "
            f"lower current")
    strip = _width(region_ma, "Metal1", STRIP_W, "a diffusion strip")
    widest = pitch - (rule("M1.e") if strip > WIDE_M1 else rule("M1.b"))
    if strip > widest:
        raise ValueError(
            f"current: a diffusion strip carries {region_ma:.3g} mA, which needs "
            f"{strip / 1000:g} um of Metal1 at the kit's {DC_LIMITS['Metal1']:g} mA/um, but "
            f"only {widest / 1000:g} um fits at l = {row.l} um; use a longer l or a lower "
            f"current")
    cuts = max(2, -(-region_ma // DC_LIMITS["Via1"]))
    riser = _width(region_ma, "Metal2", PAD, "a drain riser")
    buses = {net: _width(current, "Metal2", BUS_W, f"the {net} bus")
             for net, current in row.currents.items() if net != row.rail}
    tie = _width(row.currents.get(row.rail, 0.0), "Metal1", TIE_H, f"the {row.rail} tie strip")
    return Rating(strip, int(cuts), riser, buses, tie)


def draw_row(cell: kdb.Cell, row: Row) -> Drawn:
    """Draw the row at the origin (Activ from y = 0 to w) and return its devices and buses."""
    check_nets(row)
    rating = rate(row)
    w = to_nm(row.w, "w")
    l = to_nm(row.l, "l")
    fingers = [name for name in row.fingers if name != BREAK]
    layout = plan(row.fingers, l, break_space(rating.strip))
    cx = layout.centres
    x_act = layout.extent
    strip_bottom, strip_top = diffusion(cell, layout, w)

    # Draw gate fingers with their heads above, dummies' below.
    g_cont_y = w + GATE_CONT_GAP
    head_top = g_cont_y + CONT + rule("Cnt.d")
    gate_nets = []
    stubs = []
    for index, (device, left) in enumerate(zip(fingers, layout.gates)):
        if device:
            net = row.gates[device]
            if net not in gate_nets:
                gate_nets.append(net)
            stubs.append((gate(cell, left, l, w, g_cont_y, True), net))
        else:
            side = layout.sides[index]
            dummy_gate(cell, left, l, w, cx[side[1] if index == len(fingers) - 1 else side[0]])

    # Place the drain cuts: centred on the finger when they fit under the strip's top,
    # else hanging below the Activ.
    cut_span = rating.cuts * rule("V1.a") + (rating.cuts - 1) * rule("V1.b")
    cut_half = cut_span // 2 // 5 * 5
    pad_half = cut_half + rule("V1.c1")
    y_cut = (w // 2) // 5 * 5
    if y_cut + pad_half > strip_top:
        y_cut = strip_top - pad_half
    pad_bottom = y_cut - pad_half

    # Order buses: diode nets (gate and drain) first above the row, then other gate
    # nets above, drain nets below. A diode's drains rise to its gate bus.
    sd_nets = []
    for net in row.regions:
        if net != row.rail and net not in sd_nets:
            sd_nets.append(net)
    diodes = [net for net in gate_nets if net in sd_nets]
    gate_nets = diodes + [net for net in gate_nets if net not in diodes]
    # Give the largest current the nearest lower bus and Metal2 risers; deeper buses are
    # reached by Metal1 strips under the nearer ones, with their cuts at the bus.
    lower = sorted((net for net in sd_nets if net not in diodes),
                   key=lambda net: -row.currents.get(net, 0.0))
    deep = set(lower[1:])
    stack_bus = cut_span + 2 * rule("M2.c")
    stack_bus = -(-stack_bus // 10) * 10

    def width(net):
        least = stack_bus if net in deep else BUS_W
        return max(rating.buses.get(net, BUS_W), least)

    up_y, y = {}, head_top + 100
    for net in gate_nets:
        up_y[net] = y
        y += width(net) + BUS_SPACE
    # Put the first lower bus as far below the cuts as the first upper bus is above,
    # so that rising and falling drains have equal wiring.
    top_bus = y_cut - (up_y[gate_nets[0]] - y_cut)
    top_bus = min(top_bus, pad_bottom - rule("M2.b"), -GATE_CONT_GAP - CONT - rule("Cnt.d") - 100)
    down_y, y = {}, top_bus
    for net in lower:
        down_y[net] = y - width(net)
        y -= width(net) + BUS_SPACE
    lowest = min(list(down_y.values()) + [min(strip_bottom, pad_bottom) - rule("M1.e") + 300])
    tie_m1_top = lowest - 300
    tie_bot = tie_m1_top - rating.tie
    latchup(row, w - (tie_bot + TIE_H))

    bus_x0 = cx[0] - 200
    bus_x1 = cx[-1] + 200
    buses = {}
    for net, y0 in list(up_y.items()) + list(down_y.items()):
        shape = geom.box(cell, "Metal2", bus_x0, y0, bus_x1, y0 + width(net))
        buses.setdefault(net, ("Metal2", shape))

    # Join the gate stubs to their buses.
    for x, net in stubs:
        stub(cell, x, g_cont_y - rule("M1.c1"), up_y[net] + BUS_W // 2)

    # Drop the rail to the tie strip; give a drain its cuts and a Metal2 riser to its
    # bus, or a Metal1 strip under the nearer buses to a deeper one.
    strip_half = rating.strip // 2 // 5 * 5
    riser_half = rating.riser // 2 // 5 * 5
    for index, x in enumerate(cx):
        net = row.regions[index]
        if net == row.rail:
            geom.box(cell, "Metal1", x - strip_half, tie_bot, x + strip_half, strip_top)
            continue
        if net in deep:
            y_bus = (down_y[net] + width(net) // 2) // 5 * 5
            geom.box(cell, "Metal1", x - strip_half, y_bus - pad_half, x + strip_half, strip_top)
            cut_column(cell, x, y_bus, rating.cuts)
            continue
        geom.box(cell, "Metal1", x - strip_half, min(strip_bottom, pad_bottom),
                 x + strip_half, max(strip_top, y_cut + pad_half))
        cut_column(cell, x, y_cut, rating.cuts)
        if net in up_y:
            y0, y1 = pad_bottom, up_y[net] + width(net) // 2
        else:
            y0, y1 = down_y[net] + width(net) // 2, y_cut + pad_half
        geom.box(cell, "Metal2", x - riser_half, y0, x + riser_half, y1)

    # Draw the tie strip under the buses, and the implants and well.
    buses[row.rail] = ("Metal1", tie(cell, 0, x_act, tie_bot, rating.tie))
    top = max([y + width(net) for net, y in up_y.items()] + [head_top])
    if row.kind == "nmos":
        bottom = tie_implant(cell, 0, x_act, tie_bot)
    else:
        well_bottom = tie_bot - rule("NW.e")
        pmos_implant(cell, x_act, w, well_bottom, w + rule("NW.c"))
        sub_bot = well_bottom - rule("NW.f") - TIE_H
        buses[row.substrate] = ("Metal1", tie(cell, 0, x_act, sub_bot, TIE_H))
        bottom = tie_implant(cell, 0, x_act, sub_bot)

    bbox = kdb.Box(min(bus_x0, -rule("NW.c")), bottom, max(bus_x1, x_act + rule("NW.c")), top)
    return Drawn(drawn_devices(row, layout, l), buses, bbox)


def drawn_devices(row: Row, layout: Plan, l: int) -> list:
    """The row's devices with their finger counts and centres; dummies by their names."""
    fingers = [name for name in row.fingers if name != BREAK]
    devices, names = {}, iter(row.dummy_names)
    for device, left in zip(fingers, layout.gates):
        centre = left * 2 + l          # twice the finger centre: stays an integer
        if device:
            drain, source = row.devices[device]
            devices.setdefault(device, Device(device, drain, row.gates[device], source))
        else:
            device = next(names)
            devices[device] = Device(device, row.rail, row.rail, row.rail)
        devices[device].fingers += 1
        devices[device].xs.append(centre / 2)
    return list(devices.values())


def check_row(row: Row) -> None:
    """Refuse a row the drawer can't draw, by drawing it into a scratch layout."""
    scratch = kdb.Layout()
    draw_row(scratch.create_cell("check"), row)


def latchup(row: Row, reach: int) -> None:
    """Refuse a row whose far diffusion edge lies beyond LU.b (nmos, N+ outside a well)
    or LU.a (pmos, P+ in the well) of its tie."""
    name = "LU.b" if row.kind == "nmos" else "LU.a"
    if reach > rule(name):
        raise ValueError(
            f"current: the row's far edge lies {reach / 1000:g} um from its tie, above "
            f"{name} {rule(name) / 1000:g} um; the buses that the rated current needs push "
            f"the tie away, so lower the current or w")


def diffusion(cell: kdb.Cell, layout: Plan, w: int) -> tuple:
    """Activ islands and a centred contact column per region; the strips' (bottom, top)."""
    for x0, x1 in layout.islands:
        geom.box(cell, "Activ", x0, 0, x1, w)
    starts = contact_row(0, w)
    for x in layout.centres:
        for y in starts:
            geom.box(cell, "Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
    return starts[0] - rule("M1.c1"), starts[-1] + CONT + rule("M1.c1")


def gate(cell: kdb.Cell, left: int, l: int, w: int, contact_y: int, above: bool) -> int:
    """A gate finger with its contact head above or below the Activ, the contact's
    bottom at contact_y; returns the contact's centre x."""
    head_bottom = contact_y - rule("Cnt.d")
    head_top = contact_y + CONT + rule("Cnt.d")
    if above:
        geom.box(cell, "GatPoly", left, -rule("Gat.c"), left + l, head_top)
    else:
        geom.box(cell, "GatPoly", left, head_bottom, left + l, w + rule("Gat.c"))
    head_x = left - (HEAD - l) // 2 // 5 * 5 if l < HEAD else left
    head_w = max(l, HEAD)
    geom.box(cell, "GatPoly", head_x, head_bottom, head_x + head_w, head_top)
    contact_x = head_x + (head_w - CONT) // 2 // 5 * 5
    geom.box(cell, "Cont", contact_x, contact_y, contact_x + CONT, contact_y + CONT)
    return contact_x + CONT // 2


def dummy_gate(cell: kdb.Cell, left: int, l: int, w: int, outer: int) -> None:
    """A dummy finger whose head lies below the row under its outer region's strip."""
    top = -GATE_CONT_GAP
    bottom = top - CONT
    head_x0 = outer - CONT // 2 - rule("Cnt.d")
    head_x1 = outer + CONT // 2 + rule("Cnt.d")
    geom.box(cell, "GatPoly", left, bottom - rule("Cnt.d"), left + l, w + rule("Gat.c"))
    geom.box(cell, "GatPoly", min(head_x0, left), bottom - rule("Cnt.d"),
             max(head_x1, left + l), top + rule("Cnt.d"))
    geom.box(cell, "Cont", outer - CONT // 2, bottom, outer + CONT // 2, top)


def stub(cell: kdb.Cell, x: int, start: int, via_y: int) -> None:
    """A Metal1 gate stub from a head contact to a Via1 at via_y."""
    half = STRIP_W // 2
    geom.box(cell, "Metal1", x - half, min(start, via_y), x + half, max(start, via_y))
    geom.via1(cell, x, via_y)


def cut_column(cell: kdb.Cell, x: int, centre: int, count: int) -> None:
    """A column of Via1 cuts centred at (x, centre)."""
    span = count * rule("V1.a") + (count - 1) * rule("V1.b")
    first = centre - span // 2 // 5 * 5
    for index in range(count):
        y0 = first + index * (rule("V1.a") + rule("V1.b"))
        geom.box(cell, "Via1", x - rule("V1.a") // 2, y0, x + rule("V1.a") // 2,
                 y0 + rule("V1.a"))


def tie(cell: kdb.Cell, x0: int, x1: int, bottom: int, height: int) -> kdb.Box:
    """A tie strip: Activ of TIE_H at its bottom with a contact row, under Metal1 of the
    given height; returns the Metal1 box."""
    geom.box(cell, "Activ", x0, bottom, x1, bottom + TIE_H)
    metal = geom.box(cell, "Metal1", x0, bottom, x1, bottom + height)
    tie_contacts(cell, x0, x1, bottom)
    return metal


def tie_implant(cell: kdb.Cell, x0: int, x1: int, bottom: int) -> int:
    """pSD over a ptap strip; returns the implant's bottom."""
    grow = rule("pSD.c1") + 20
    geom.box(cell, "pSD", x0 - grow, bottom - grow, x1 + grow, bottom + TIE_H + grow)
    return bottom - grow


def pmos_implant(cell: kdb.Cell, x_act: int, w: int, well_bottom: int, well_top: int) -> None:
    """pSD over a pmos row and the NWell around the row and its ntap."""
    grow = rule("pSD.i")
    geom.box(cell, "pSD", -rule("pSD.c"), -grow, x_act + rule("pSD.c"), w + grow)
    geom.box(cell, "NWell", -rule("NW.c"), well_bottom, x_act + rule("NW.c"), well_top)


def contact_row(start: int, end: int) -> list:
    """Start coordinates of the most contacts that fit between start and end with
    Cnt.c enclosure at both ends, centred on the grid."""
    pitch = CONT + rule("Cnt.b")
    count = (end - start - 2 * rule("Cnt.c") + rule("Cnt.b")) // pitch
    if count < 1:
        raise ValueError(f"no contact fits in {end - start} nm")
    span = count * CONT + (count - 1) * rule("Cnt.b")
    first = start + ((end - start - span) // 2) // 5 * 5
    return [first + k * pitch for k in range(count)]


def tie_contacts(cell: kdb.Cell, x0: int, x1: int, y0: int) -> None:
    for x in contact_row(x0, x1):
        geom.box(cell, "Cont", x, y0 + rule("Cnt.c"), x + CONT, y0 + rule("Cnt.c") + CONT)
