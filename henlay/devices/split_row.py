"""Two-sided MOS row."""

from __future__ import annotations

import klayout.db as kdb

from henlay import geom
from henlay.cell import Drawn
from henlay.devices import mos
from henlay.devices.mos import BREAK, BUS_SPACE, BUS_W, CONT, GATE_CONT_GAP, TIE_H
from henlay.tech import rule, to_nm


def sides(row: mos.Row, below: set) -> dict:
    """Where each diffusion net leaves the row: "up" when every finger beside it has its
    head below, "down" when every one has it above, "row" when both kinds meet it."""
    layout = mos.plan(row.fingers, to_nm(row.l, "l"))
    fingers = [name for name in row.fingers if name != BREAK]
    heads = {}
    for device, (left, right) in zip(fingers, layout.sides):
        if device:
            for index in (left, right):
                heads.setdefault(row.regions[index], set()).add(device in below)
    found = {}
    for net, kinds in heads.items():
        if net == row.rail:
            continue
        found[net] = "row" if len(kinds) == 2 else ("up" if True in kinds else "down")
    return found


def draw(cell: kdb.Cell, row: mos.Row, below: set) -> Drawn:
    """Draw the row at the origin (Activ from y = 0 to w), the heads of the devices in
    `below` under it and every other head over it, each side the mirror of the other."""
    mos.check_nets(row)
    rating = mos.rate(row)
    w = to_nm(row.w, "w")
    l = to_nm(row.l, "l")
    fingers = [name for name in row.fingers if name != BREAK]
    spacing = mos.break_space(rating.strip)
    layout = mos.plan(row.fingers, l, spacing)
    cx = layout.centres
    leaves = sides(row, below)
    if list(leaves.values()).count("row") > 1:
        raise ValueError("a two-sided row holds one net where heads of both sides meet")
    strip_bottom, strip_top = mos.diffusion(cell, layout, w)
    middle = w // 2 // 5 * 5

    # Size the cut columns: the in-row net's sits at the row's middle, so the heads keep
    # M1.b from its Metal1 pad on both sides.
    span = rating.cuts * rule("V1.a") + (rating.cuts - 1) * rule("V1.b")
    pad_half = span // 2 // 5 * 5 + rule("V1.c1")
    pad_top = max(strip_top, middle + pad_half)
    pad_bottom = min(strip_bottom, middle - pad_half)
    clear = rule("M1.b") + rule("M1.c1")
    gap = max(GATE_CONT_GAP, pad_top + clear - w, clear - pad_bottom)

    # Draw the gate fingers, heads above at w + gap and below at -gap, and the dummies.
    above_y = w + gap
    below_y = -gap - CONT
    gate_nets = {"up": [], "down": []}
    stubs = []
    for index, (device, left) in enumerate(zip(fingers, layout.gates)):
        if not device:
            side = layout.sides[index]
            mos.dummy_gate(cell, left, l, w, cx[side[1] if index == len(fingers) - 1 else side[0]])
            continue
        over = device not in below
        way = "up" if over else "down"
        net = row.gates[device]
        if net not in gate_nets[way]:
            gate_nets[way].append(net)
        stubs.append((mos.gate(cell, left, l, w, above_y if over else below_y, over), net, over))
    if set(gate_nets["up"]) & set(gate_nets["down"]):
        raise ValueError("a gate net has heads on both sides of a two-sided row")

    # Size the in-row net's Metal2 bus, centred on the row to the grid.
    row_nets = [net for net, side in leaves.items() if side == "row"]
    row_height = 0
    if row_nets:
        row_height = max(rating.buses.get(row_nets[0], BUS_W), span + 2 * rule("M2.c1"))
        row_height += (w - row_height) % 10

    # Stack the buses each side as far from the row's edge as their mirrors: gate buses
    # nearest, then the drains that leave that way.
    stack_bus = -(-(span + 2 * rule("M2.c")) // 10) * 10
    edge = max(gap + CONT + rule("Cnt.d") + 100, (row_height - w) // 2 + BUS_SPACE)

    def width(net):
        least = BUS_W if net in gate_nets["up"] + gate_nets["down"] else stack_bus
        return max(rating.buses.get(net, BUS_W), least)

    places, ends = {}, []
    for way in ("up", "down"):
        offset = edge
        for net in gate_nets[way] + [net for net, side in leaves.items() if side == way]:
            if way == "up":
                places[net] = (w + offset, w + offset + width(net))
            else:
                places[net] = (-offset - width(net), -offset)
            offset += width(net) + BUS_SPACE
        ends.append(offset - BUS_SPACE)
    # Keep the ties 300 nm beyond the last bus, which clears the drain pads by M1.e.
    distance = max(ends) + 300
    bus_x0, bus_x1 = cx[0] - 200, cx[-1] + 200
    buses = {net: ("Metal2", geom.box(cell, "Metal2", bus_x0, y0, bus_x1, y1))
             for net, (y0, y1) in places.items()}
    mos.latchup(row, distance + w - middle)

    # Join the gate stubs to their buses.
    for x, net, over in stubs:
        y0, y1 = places[net]
        if over:
            mos.stub(cell, x, above_y - rule("M1.c1"), y0 + BUS_W // 2)
        else:
            mos.stub(cell, x, below_y + CONT + rule("M1.c1"), y1 - BUS_W // 2)

    # Run the drains to their buses, the in-row net to the bus over the row and the rail
    # from tie to tie.
    tie_height = rating.tie
    top_tie, bottom_tie = w + distance, -distance
    strip_half = rating.strip // 2 // 5 * 5
    for index, x in enumerate(cx):
        net = row.regions[index]
        if net == row.rail:
            geom.box(cell, "Metal1", x - strip_half, bottom_tie - tie_height, x + strip_half,
                     top_tie + tie_height)
            continue
        side = leaves[net]
        if side == "row":
            geom.box(cell, "Metal1", x - strip_half, pad_bottom, x + strip_half, pad_top)
            mos.cut_column(cell, x, middle, rating.cuts)
            continue
        y0, y1 = places[net]
        centre = (y0 + y1) // 2 // 5 * 5
        if side == "up":
            geom.box(cell, "Metal1", x - strip_half, strip_bottom, x + strip_half,
                     centre + pad_half)
        else:
            geom.box(cell, "Metal1", x - strip_half, centre - pad_half, x + strip_half,
                     strip_top)
        mos.cut_column(cell, x, centre, rating.cuts)
    if row_nets:
        bottom = (w - row_height) // 2
        buses[row_nets[0]] = ("Metal2", geom.box(cell, "Metal2", bus_x0, bottom, bus_x1,
                                                 bottom + row_height))

    # Join the two ties by rail columns at the ends without a dummy, each where an end
    # dummy's inner strip would lie, so that the end drains see what a dummy gives.
    left, right = bus_x0, bus_x1
    reach = 2 * (rule("Cnt.c") + CONT // 2) + spacing
    for index, centre in ((0, cx[0] - reach), (-1, cx[-1] + reach)):
        if fingers[index] != "":
            geom.box(cell, "Metal1", centre - strip_half, bottom_tie - tie_height,
                     centre + strip_half, top_tie + tie_height)
            left, right = min(left, centre - strip_half), max(right, centre + strip_half)

    # Draw the ties with their Activ on the row's side, the implants and the well.
    lower = tie(cell, left, right, bottom_tie, -tie_height)
    tie(cell, left, right, top_tie, tie_height)
    buses[row.rail] = ("Metal1", lower)
    if row.kind == "nmos":
        for edge_y in (bottom_tie - TIE_H, top_tie):
            mos.tie_implant(cell, left, right, edge_y)
    else:
        well_bottom = bottom_tie - TIE_H - rule("NW.e")
        well_top = top_tie + TIE_H + rule("NW.e")
        geom.box(cell, "NWell", left - rule("NW.c"), well_bottom, right + rule("NW.c"),
                 well_top)
        grow = rule("pSD.i")
        geom.box(cell, "pSD", -rule("pSD.c"), -grow, layout.extent + rule("pSD.c"), w + grow)
        sub_bottom = min(well_bottom, bottom_tie - tie_height) - rule("NW.f") - TIE_H
        buses[row.substrate] = ("Metal1", mos.tie(cell, left, right, sub_bottom, TIE_H))
        mos.tie_implant(cell, left, right, sub_bottom)

    return Drawn(mos.drawn_devices(row, layout, l), buses, cell.bbox())


def tie(cell: kdb.Cell, x0: int, x1: int, edge: int, height: int) -> kdb.Box:
    """A tie strip whose Activ lies at `edge`, its Metal1 growing away from the row by
    `height` (negative below the row); returns the Metal1 box."""
    low, high = sorted((edge, edge + height))
    activ = (edge, edge + TIE_H) if height > 0 else (edge - TIE_H, edge)
    geom.box(cell, "Activ", x0, activ[0], x1, activ[1])
    mos.tie_contacts(cell, x0, x1, activ[0])
    return geom.box(cell, "Metal1", x0, low, x1, high)


def check(row: mos.Row, below: set) -> None:
    """Refuse a row the drawer can't draw, by drawing it into a scratch layout."""
    scratch = kdb.Layout()
    draw(scratch.create_cell("check"), row, below)
