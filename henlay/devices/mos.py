"""Own sg13_lv_nmos / sg13_lv_pmos row drawer.

A row is one Activ strip crossed by vertical gate fingers with shared diffusion between
them. Each finger has its own poly head and Metal1 stub above the row, rising to a
horizontal Metal2 gate bus of its net. Each drain region has a Metal1 strip over its
contacts with a column of at least two Via1 cuts and a Metal2 riser to its bus. A drain
whose net is also a gate net (a diode) rises to that gate bus, so gate and drain are
joined at every such drain. Other drains fall to a bus below the row, placed as far
below the cuts as the diode bus is above them. Rail regions fall in Metal1 to the tie
strip (ptap for nmos, ntap in the NWell for pmos) under the buses. End dummies have their
gate head below the row, under their outer diffusion strip, so gate, outer diffusion and
tie are one rail net: the dummy is off.

Strips, cuts, buses and the tie strip are sized from the row's currents and the kit's
DC limits (henlay.tech.DC_LIMITS). A pmos row also gets a ptap strip under its NWell for
the cell's substrate net.

All lengths are nm inside this module; parameters are checked in um by check_mos.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from henlay import geom
from henlay.cell import Drawn
from henlay.tech import CONT_MA, DC_LIMITS, MAX_L_UM, MAX_LINE_UM, MAX_W_UM, rule, to_nm, up

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
DUMMIES = ("DUML", "DUMR")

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


def check_mos(w: float, l: float, kind: str = "nmos") -> None:
    """Refuse a finger that the drawer can't draw legally, naming parameter and rule."""
    if kind not in MODELS:
        raise ValueError(f"type = {kind!r}: must be one of {sorted(MODELS)}")
    for name, v in (("w", w), ("l", l)):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ValueError(f"{name} = {v!r}: must be a number in um")
        to_nm(v, name)
    if l < rule("Gat.a") / 1000:
        raise ValueError(f"l = {l} um is below rule Gat.a1/Gat.a2 (min {rule('Gat.a') / 1000} um)")
    if l > MAX_L_UM:
        raise ValueError(f"l = {l} um is above the library's max {MAX_L_UM} um")
    if w < MIN_W_UM:
        raise ValueError(
            f"w = {w} um is below {MIN_W_UM} um: rules Cnt.a + 2 x Cnt.c, one contact per finger")
    if w > MAX_W_UM:
        raise ValueError(f"w = {w} um is above the library's max {MAX_W_UM} um per finger")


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
    dummy_names: tuple = DUMMIES   # left and right end dummy


@dataclass(frozen=True)
class Rating:
    """Line widths (nm) and cut counts that carry the row's currents."""
    strip: int                # Metal1 strip over each diffusion column
    cuts: int                 # Via1 cuts from a drain strip to Metal2
    riser: int                # Metal2 line from a drain's cuts to its bus
    buses: dict               # net -> Metal2 bus width
    tie: int                  # Metal1 height of the rail's tie strip


def _check_row(row: Row) -> None:
    check_mos(row.w, row.l, row.kind)
    n = len(row.fingers)
    if n == 0:
        raise ValueError("a row needs at least one finger")
    if len(row.regions) != n + 1:
        raise ValueError(f"{n} fingers need {n + 1} diffusion regions, got {len(row.regions)}")
    for i, dev in enumerate(row.fingers):
        left, right = row.regions[i], row.regions[i + 1]
        if dev == "":
            if i not in (0, n - 1):
                raise ValueError(f"dummy finger {i} is not at a row end")
            outer = left if i == 0 else right
            if outer != row.rail:
                raise ValueError(f"dummy finger {i}: outer diffusion must be the rail {row.rail}")
            continue
        if dev not in row.devices or dev not in row.gates:
            raise ValueError(f"finger {i}: device {dev!r} has no terminals")
        d, s = row.devices[dev]
        if {left, right} != {d, s}:
            raise ValueError(f"finger {i} of {dev}: regions {left}/{right} are not its drain {d} "
                             f"and source {s}")
        if row.gates[dev] == row.rail:
            raise ValueError(f"device {dev}: a gate on the rail is drawn only as an end dummy")
    if row.kind == "pmos" and not row.substrate:
        raise ValueError("a pmos row needs a substrate net for its ptap")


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
            f"contacts, above {CONT_MA:g} mA a contact; use a wider w or a lower current")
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
    _check_row(row)
    rating = rate(row)
    w = to_nm(row.w, "w")
    l = to_nm(row.l, "l")
    n = len(row.fingers)
    pitch = l + INNER_REGION
    gate_left = [END_REGION + i * pitch for i in range(n)]
    x_act = END_REGION + n * l + (n - 1) * INNER_REGION + END_REGION
    # Contact centre x of each diffusion region.
    cx = [gate_left[0] - rule("Cnt.f") - CONT // 2]
    cx += [gate_left[i] + l + rule("Cnt.f") + CONT // 2 for i in range(n)]

    geom.box(cell, "Activ", 0, 0, x_act, w)

    # Diffusion contacts, a centred column per region.
    starts = contact_row(0, w)
    for x in cx:
        for y in starts:
            geom.box(cell, "Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
    strip_top = starts[-1] + CONT + rule("M1.c1")
    strip_bottom = starts[0] - rule("M1.c1")

    # Gate fingers with their heads above (active) or below (dummies).
    g_cont_y = w + GATE_CONT_GAP
    head_top = g_cont_y + CONT + rule("Cnt.d")
    gate_nets = []
    stubs = []                     # (x, net) of gate stubs
    for i, dev in enumerate(row.fingers):
        gl = gate_left[i]
        if dev:
            geom.box(cell, "GatPoly", gl, -rule("Gat.c"), gl + l, head_top)
            hx0 = gl - (HEAD - l) // 2 // 5 * 5 if l < HEAD else gl
            hw = max(l, HEAD)
            geom.box(cell, "GatPoly", hx0, g_cont_y - rule("Cnt.d"), hx0 + hw, head_top)
            c0 = hx0 + (hw - CONT) // 2 // 5 * 5
            geom.box(cell, "Cont", c0, g_cont_y, c0 + CONT, g_cont_y + CONT)
            net = row.gates[dev]
            if net not in gate_nets:
                gate_nets.append(net)
            stubs.append((c0 + CONT // 2, net))
        else:
            # Dummy: head under the outer region's strip, which is the rail.
            outer = 0 if i == 0 else n
            yc1 = -GATE_CONT_GAP
            yc0 = yc1 - CONT
            hx0 = cx[outer] - CONT // 2 - rule("Cnt.d")
            hx1 = cx[outer] + CONT // 2 + rule("Cnt.d")
            geom.box(cell, "GatPoly", gl, yc0 - rule("Cnt.d"), gl + l, w + rule("Gat.c"))
            geom.box(cell, "GatPoly", min(hx0, gl), yc0 - rule("Cnt.d"),
                     max(hx1, gl + l), yc1 + rule("Cnt.d"))
            geom.box(cell, "Cont", cx[outer] - CONT // 2, yc0, cx[outer] + CONT // 2, yc1)

    # Drain cuts: a column of Via1 cuts on each drain strip, centred on the finger when
    # it fits under the strip's top, else hanging below the Activ.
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
    tie_top = tie_bot + TIE_H

    bus_x0 = cx[0] - 200
    bus_x1 = cx[-1] + 200
    buses = {}
    for net, y0 in list(up_y.items()) + list(down_y.items()):
        shape = geom.box(cell, "Metal2", bus_x0, y0, bus_x1, y0 + width(net))
        buses.setdefault(net, ("Metal2", shape))

    # Gate stubs up to their buses.
    half = STRIP_W // 2
    for x, net in stubs:
        y_via = up_y[net] + BUS_W // 2
        geom.box(cell, "Metal1", x - half, g_cont_y - rule("M1.c1"), x + half, y_via)
        geom.via1(cell, x, y_via)

    # Diffusion strips: the rail falls to the tie strip, a drain takes its cuts and a
    # Metal2 riser to its bus, or falls in Metal1 to a deeper bus.
    strip_half = rating.strip // 2 // 5 * 5
    riser_half = rating.riser // 2 // 5 * 5
    for j, x in enumerate(cx):
        net = row.regions[j]
        if net == row.rail:
            geom.box(cell, "Metal1", x - strip_half, tie_bot, x + strip_half, strip_top)
            continue
        if net in deep:
            y_bus = (down_y[net] + width(net) // 2) // 5 * 5
            geom.box(cell, "Metal1", x - strip_half, y_bus - pad_half, x + strip_half, strip_top)
            for k in range(rating.cuts):
                y0 = y_bus - cut_half + k * (rule("V1.a") + rule("V1.b"))
                geom.box(cell, "Via1", x - rule("V1.a") // 2, y0, x + rule("V1.a") // 2,
                         y0 + rule("V1.a"))
            continue
        geom.box(cell, "Metal1", x - strip_half, min(strip_bottom, pad_bottom),
                 x + strip_half, max(strip_top, y_cut + pad_half))
        for k in range(rating.cuts):
            y0 = y_cut - cut_half + k * (rule("V1.a") + rule("V1.b"))
            geom.box(cell, "Via1", x - rule("V1.a") // 2, y0, x + rule("V1.a") // 2,
                     y0 + rule("V1.a"))
        if net in up_y:
            y0, y1 = pad_bottom, up_y[net] + width(net) // 2
        else:
            y0, y1 = down_y[net] + width(net) // 2, y_cut + pad_half
        geom.box(cell, "Metal2", x - riser_half, y0, x + riser_half, y1)

    # Tie strip under the buses, across the row.
    t_x0, t_x1 = 0, x_act
    geom.box(cell, "Activ", t_x0, tie_bot, t_x1, tie_top)
    tie_m1 = geom.box(cell, "Metal1", t_x0, tie_bot, t_x1, tie_m1_top)
    _tie_contacts(cell, t_x0, t_x1, tie_bot)
    buses[row.rail] = ("Metal1", tie_m1)
    top = max([y + width(net) for net, y in up_y.items()] + [head_top])
    if row.kind == "nmos":
        e = rule("pSD.c1")
        geom.box(cell, "pSD", t_x0 - e - 20, tie_bot - e - 20, t_x1 + e + 20, tie_top + e + 20)
        bottom = tie_bot - e - 20
    else:
        # P+ row in its pSD, N+ tie and row in one NWell, then the ptap outside it.
        e = rule("pSD.i")
        geom.box(cell, "pSD", -rule("pSD.c"), -e, x_act + rule("pSD.c"), w + e)
        nw_bot = tie_bot - rule("NW.e")
        geom.box(cell, "NWell", -rule("NW.c"), nw_bot, x_act + rule("NW.c"), w + rule("NW.c"))
        sub_top = nw_bot - rule("NW.f")
        sub_bot = sub_top - TIE_H
        geom.box(cell, "Activ", t_x0, sub_bot, t_x1, sub_top)
        sub_m1 = geom.box(cell, "Metal1", t_x0, sub_bot, t_x1, sub_top)
        _tie_contacts(cell, t_x0, t_x1, sub_bot)
        e1 = rule("pSD.c1") + 20
        geom.box(cell, "pSD", t_x0 - e1, sub_bot - e1, t_x1 + e1, sub_top + e1)
        buses[row.substrate] = ("Metal1", sub_m1)
        bottom = sub_bot - e1

    devices = {}
    for i, dev in enumerate(row.fingers):
        xc = gate_left[i] * 2 + l          # twice the finger centre: stays an integer
        if dev:
            d, s = row.devices[dev]
            devices.setdefault(dev, Device(dev, d, row.gates[dev], s))
        else:
            outer = row.regions[0] if i == 0 else row.regions[n]
            inner = row.regions[1] if i == 0 else row.regions[n - 1]
            dev = row.dummy_names[0] if i == 0 else row.dummy_names[1]
            devices[dev] = Device(dev, inner, row.rail, outer)
        devices[dev].fingers += 1
        devices[dev].xs.append(xc / 2)
    bbox = kdb.Box(min(bus_x0, -rule("NW.c")), bottom, max(bus_x1, x_act + rule("NW.c")), top)
    return Drawn(list(devices.values()), buses, bbox)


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


def _tie_contacts(cell: kdb.Cell, x0: int, x1: int, y0: int) -> None:
    for x in contact_row(x0, x1):
        geom.box(cell, "Cont", x, y0 + rule("Cnt.c"), x + CONT, y0 + rule("Cnt.c") + CONT)
