"""Own sg13_lv_nmos / sg13_lv_pmos row drawer.

A row is one Activ strip crossed by vertical gate fingers with shared diffusion between
them. Each finger has its own poly head and Metal1 stub above the row, rising to a
horizontal Metal2 gate bus of its net. Each diffusion region has a Metal1 strip that
falls to a horizontal Metal2 bus of its net below the row, or, when its net is the
rail, on down to the tie strip (ptap for nmos, ntap in the NWell for pmos) under the
buses. A net with a gate bus and a diffusion bus (a diode) is joined by a Metal1 jumper
at the left end. End dummies have their gate head below the row, under their outer
diffusion strip, so gate, outer diffusion and tie are one rail net: the dummy is off.

A pmos row also gets a ptap strip under its NWell for the cell's substrate net.

All lengths are nm inside this module; parameters are checked in um by check_mos.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from henlay import geom
from henlay.cell import Drawn
from henlay.tech import MAX_L_UM, MAX_W_UM, rule, to_nm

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


def draw_row(cell: kdb.Cell, row: Row) -> Drawn:
    """Draw the row at the origin (Activ from y = 0 to w) and return its devices and buses."""
    _check_row(row)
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

    # Gate fingers with their heads above (active) or below (dummies).
    g_cont_y = w + GATE_CONT_GAP
    head_top = g_cont_y + CONT + rule("Cnt.d")
    gate_nets = []
    stubs = []                     # (x0, x1, net) of gate stubs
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

    # Buses: gate nets above, diffusion nets (not the rail) below.
    sd_nets = []
    for net in row.regions:
        if net != row.rail and net not in sd_nets:
            sd_nets.append(net)
    top0 = head_top + 100
    gate_bus_y = {net: top0 + k * (BUS_W + BUS_SPACE) for k, net in enumerate(gate_nets)}
    bot0 = -GATE_CONT_GAP - CONT - rule("Cnt.d") - 100 - BUS_W
    sd_bus_y = {net: bot0 - k * (BUS_W + BUS_SPACE) for k, net in enumerate(sd_nets)}
    n_bot = len(sd_nets)
    tie_top = bot0 - (n_bot - 1) * (BUS_W + BUS_SPACE) - 300 if n_bot else bot0 + BUS_W - 300
    tie_bot = tie_top - TIE_H

    # Diodes: nets with a gate bus and a diffusion bus get a jumper at the left end.
    joined = [net for net in gate_nets if net in sd_bus_y]
    jx = [(-(rule("M1.b") + PAD // 2) - k * (PAD + rule("M1.b")), net)
          for k, net in enumerate(joined)]
    bus_x0 = min([x - 200 for x, _ in jx] + [cx[0] - 200])
    bus_x1 = cx[-1] + 200

    half = STRIP_W // 2
    buses = {}
    for net, y in list(gate_bus_y.items()) + list(sd_bus_y.items()):
        b = geom.box(cell, "Metal2", bus_x0, y, bus_x1, y + BUS_W)
        buses.setdefault(net, ("Metal2", b))
    for x, net in stubs:
        yv = gate_bus_y[net] + BUS_W // 2
        geom.box(cell, "Metal1", x - half, g_cont_y - rule("M1.c1"), x + half, yv)
        geom.via1(cell, x, yv)
    for j, x in enumerate(cx):
        net = row.regions[j]
        if net == row.rail:
            geom.box(cell, "Metal1", x - half, tie_bot, x + half, strip_top)
        else:
            yv = sd_bus_y[net] + BUS_W // 2
            geom.box(cell, "Metal1", x - half, yv, x + half, strip_top)
            geom.via1(cell, x, yv)
    for x, net in jx:
        y0 = sd_bus_y[net] + BUS_W // 2
        y1 = gate_bus_y[net] + BUS_W // 2
        geom.box(cell, "Metal1", x - half, y0, x + half, y1)
        geom.via1(cell, x, y0)
        geom.via1(cell, x, y1)

    # Tie strip under the buses, across the row.
    t_x0, t_x1 = 0, x_act
    geom.box(cell, "Activ", t_x0, tie_bot, t_x1, tie_top)
    tie_m1 = geom.box(cell, "Metal1", t_x0, tie_bot, t_x1, tie_top)
    _tie_contacts(cell, t_x0, t_x1, tie_bot)
    buses[row.rail] = ("Metal1", tie_m1)
    top = max([y + BUS_W for y in gate_bus_y.values()] + [head_top])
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
            dev = DUMMIES[0] if i == 0 else DUMMIES[1]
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
