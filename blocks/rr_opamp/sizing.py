"""rr_opamp sizing."""

from __future__ import annotations

import argparse
import cmath
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from blocks.rr_opamp import circuit, schematic
from blocks.rr_opamp.gmid import tables
from henlay import cell as cells, signoff_config
from henlay.benches import cmim_array as cmim_bench
from henlay.benches.mirror_simple import kit_mismatch
from henlay.cells import rppd_string
from henlay.views import xschem

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
HBT_CORNERS = ("typ", "bcs", "wcs")
# The specification's corners: tt, and every MOS extreme with every HBT extreme.
SPEC_CORNERS = (("tt", "typ"),) + tuple((mos, hbt) for mos in ("ss", "ff", "sf", "fs")
                                        for hbt in ("wcs", "bcs"))
SUPPLIES = (1.14, 1.26)
THERMAL_V = 0.025852
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BODY_DENSITIES = (0.005, 5.0)      # uA/um, the body table's range

# The specification's table and the review's rules.
GBW_LEAST_MHZ = 10.75          # UGF >= 10 MHz is about 0.93 GBW (DR-18)
UGF_LEAST_MHZ = 10.0           # the specification's unity_gain_frequency row
PM_LEAST_DEG = 55.0            # the specification's phase_margin row
P2_OVER_GBW = 2.5              # DR-7, DR-18
INSIDE_V = 0.050               # mid-supply inside the window where both pairs conduct, DR-1
SWITCH_SHARE = 0.05            # each switch's share of its tail at mid-supply, DR-19
HEADROOM_V = 0.050             # over each class-AB source's saturation voltage, DR-23
HOLD_V = 0.050                 # switch references start this far over the rail pairs, DR-25
# The class-AB loop's gain holds Iq within 10 % of the translinear balance (DR-24).
CLASS_AB_GAIN_DB = 20
CLASS_AB_PM_DEG = 60
NG_WINDOW_V = 0.100            # the NMOS-gate node's window at ss and 1.14 V, DR-17
NPN_FACTOR = 50                # npn collector resistance over the summing node's need, DR-17
GAIN_LEAST_DB = 65             # the specification's dc_gain row
SUPPLY_MOST_UA = 220           # the specification's supply_current row
BUDGET_MARGIN = 1.15           # 15 % margin to it at ff and 1.26 V
OFFSET_3SIGMA_MV = 4.9         # the sizing's share of the offset row's 6 mV (DR-9)
CL_F, RL_OHM = 5e-12, 1e4
CREST_LOW_V, CREST_HIGH_V = 0.17, 0.97   # OUT at the THD crests
# The loop bench's input common modes, as fractions of VDD.
LOOP_COMMON_MODES = (("0.15 VDD", 0.15), ("0.5 VDD", 0.5), ("0.85 VDD", 0.85))


def side_width(shape: tuple) -> float:
    """One side of a pair_centroid variant (finger w, l, units), um: two fingers a unit."""
    w, _, units = shape
    return w * 2 * units


@dataclass(frozen=True)
class Sizes:
    """The design's choices: currents in uA, widths and lengths in um. Every current
    scales with the reference; mirror widths follow unit_n and unit_p um per uA."""
    iref: float = 10.0
    bias_w_n: float = 20.0
    bias_k: int = 4
    bias_w_p: float = 100.0
    bias_l_n: float = 2.0
    bias_l_p: float = 2.0
    rbias: tuple = (1.0, 8.0, 3)
    startup_pull: tuple = (0.3, 10.0)
    startup_sense: tuple = (10.0, 0.5)
    startup_kick: tuple = (1.0, 1.0)
    ib: float = 3.5
    input_n: tuple = (5.0, 1.0, 4)        # finger w, l, units: 2 units x 2 fingers a side
    input_p: tuple = (10.0, 0.5, 10)
    switch_n: tuple = (20.0, 1.0)
    switch_p: tuple = (100.0, 0.5)
    iswitch_ref: float = 2.0
    rswitch_n: tuple = (1.0, 10.0, 28)
    rswitch_p: tuple = (1.0, 10.0, 28)
    mirror3_n: tuple = (1.0, 2.0)         # finger w, l of the 1:3 mirrors (2:6)
    mirror3_p: tuple = (2.0, 2.0)
    interlock_p: float = 16.0
    enable_nx: int = 1
    i_float: float = 4.0
    ifloat_ref: float = 2.0
    float_n: tuple = (2.0, 0.5)
    float_p: tuple = (4.0, 0.5)
    top: tuple = (1.5, 1.0, 2)
    bottom: tuple = (1.5, 2.0, 4)
    cascode: tuple = (10.0, 0.5)
    npn_nx: int = 1
    npn_units: int = 1
    base_nx: int = 2
    ibase: float = 4.0
    rbase: tuple = (1.0, 10.0, 14)
    icascode: float = 2.0
    rcascode: tuple = (1.0, 10.0, 28)
    ab_p: tuple = (16.0, 0.5)
    ab_n: tuple = (8.0, 0.5)
    out_p: tuple = (72.0, 0.2)
    out_n: tuple = (24.0, 0.2)
    out_finger: float = 2.0
    iq: float = 60.0
    sense: float = 30.0                   # fingers of each output device
    ih: float = 0.8
    loop_tail: float = 0.25
    translinear_low: tuple = (10.0, 1.0)
    translinear_high: tuple = (10.0, 1.0)
    comparator: tuple = (16.0, 1.0)
    comparator_load: tuple = (10.0, 1.0)
    sense_mirror_p: tuple = (4.0, 1.0)
    sense_mirror_n: tuple = (8.0, 1.0)
    miller: tuple = (10.0, 10.0, 4)       # cmim unit w, l and units a gate
    rzero: tuple = (1.0, 16.0, 1)

    @property
    def unit_n(self) -> float:
        return self.bias_w_n / self.iref

    @property
    def unit_p(self) -> float:
        return self.bias_w_p / self.iref

    @property
    def width_n(self) -> float:
        """One side of the nmos input pair, um."""
        return side_width(self.input_n)

    @property
    def width_p(self) -> float:
        return side_width(self.input_p)

    @property
    def top_w(self) -> float:
        return side_width(self.top)

    @property
    def bottom_w(self) -> float:
        return side_width(self.bottom)

    @property
    def i_sink(self) -> float:
        """Each bottom sink's (and top source's) current at mid-supply."""
        return self.i_float + self.ib / 2

    @property
    def i_branch_max(self) -> float:
        """A fold device's current once its pair has taken the steered tail."""
        return self.i_float + 2 * self.ib

    @property
    def irep_n(self) -> float:
        """The nmos replica's current: Iq over the output's fingers."""
        return self.iq / self.sense

    @property
    def irep_p(self) -> float:
        return self.iq / self.sense

    @property
    def finger_n(self) -> float:
        """A finger of the nmos output device, the width of its sense device and replica."""
        return self.out_n[0] / self.sense

    @property
    def finger_p(self) -> float:
        return self.out_p[0] / self.sense


@dataclass
class Check:
    """One requirement at one point: its figure against its limit."""
    name: str
    where: str
    figure: float
    limit: float
    sense: str            # "min": figure >= limit; "max": figure <= limit
    unit: str = ""

    @property
    def margin(self) -> float:
        return self.figure - self.limit if self.sense == "min" else self.limit - self.figure

    @property
    def ok(self) -> bool:
        return self.margin >= 0

    def line(self) -> str:
        word = ">=" if self.sense == "min" else "<="
        return (f"{'PASS' if self.ok else 'FAIL'} {self.name} at {self.where}: "
                f"{self.figure:.4g} {self.unit} {word} {self.limit:.4g} {self.unit}, "
                f"margin {self.margin:+.4g} {self.unit}").replace("  ", " ")


def worst(checks: list) -> Check:
    """The check of least margin; the first of equals."""
    if not checks:
        raise ValueError("no check to pick a worst from")
    found = checks[0]
    for check in checks[1:]:
        if check.margin < found.margin:
            found = check
    return found


@dataclass
class Report:
    lines: list = field(default_factory=list)
    checks: list = field(default_factory=list)

    def say(self, text: str) -> None:
        self.lines.append(text)
        print(text, flush=True)

    def hold(self, check: Check) -> Check:
        self.checks.append(check)
        return check

    @property
    def failed(self) -> list:
        return [check for check in self.checks if not check.ok]


class Devices:
    """Table lookups at one MOS corner, HBT corner and supply."""

    def __init__(self, mos: str, hbt: str, vdd: float, folder=tables.FOLDER):
        self.mos, self.hbt, self.vdd, self.folder = mos, hbt, vdd, folder
        self.n = tables.mos(NMOS, mos, folder)
        self.p = tables.mos(PMOS, mos, folder)
        self.npn = tables.npn(hbt, folder)
        self.collector = tables.collector(hbt, folder)
        self.body = {"n": tables.body(NMOS, mos, folder), "p": tables.body(PMOS, mos, folder)}

    @property
    def where(self) -> str:
        name = "tt" if self.mos == "tt" else f"{self.mos}_{self.hbt}"
        return f"{name}, {self.vdd:g} V"

    def table(self, kind: str):
        return self.n if kind == "n" else self.p

    def shift(self, kind: str, l: float, id_w: float, vsb: float) -> float:
        """The rise of Vgs with the source vsb (V) over the bulk, from the body table,
        at a density held inside the table's (a device nearly off moves little)."""
        if vsb <= 0:
            return 0.0
        density = min(max(id_w, BODY_DENSITIES[0]), BODY_DENSITIES[1])
        return self.body[kind].shift(l, density, min(vsb, 0.6))

    def vgs(self, kind: str, current: float, width: float, l: float, vds: float = 0.3,
            vsb: float = 0.0) -> float:
        """Vgs (a magnitude for pmos) of a device carrying current (uA) over width (um),
        its source vsb over its bulk; at a Vds between the table's, found along Id/W."""
        if vds in self.table(kind).drains:
            plain = self.table(kind).at(l, vds, id_w=current / width).vgs
        else:
            plain = solve(lambda gate: self.id_w(kind, l, vds, gate) - current / width,
                          0.0, 1.2, f"Vgs at Vds = {vds:g} V, {current:g} uA in {width:g} um "
                          f"at {self.where}")
        return plain + self.shift(kind, l, current / width, vsb)

    def point(self, kind: str, current: float, width: float, l: float, vds: float = 0.3):
        return self.table(kind).at(l, vds, id_w=current / width)

    def current(self, kind: str, vgs: float, width: float, l: float, vds: float = 0.3,
                vsb: float = 0.0) -> float:
        """The current (uA) of a device of width (um) at a Vgs magnitude, its source vsb
        over its bulk; 0 below the table's first Vgs of 0 V. The body effect is taken
        at the density found without it, then once more at the density it gives."""
        def plain(drive):
            if drive <= 0:
                return 0.0
            return self.id_w(kind, l, vds, min(drive, 1.2)) * width
        found = plain(vgs)
        if vsb <= 0 or found <= 0:
            return found
        for _ in range(2):
            found = plain(vgs - self.shift(kind, l, found / width, vsb))
            if found <= 0:
                return 0.0
        return found

    def id_w(self, kind: str, l: float, vds: float, vgs: float) -> float:
        """Id/W (uA/um) at any Vds: straight between the tabled Vds, from 0 at 0 V to the
        first, and past the last one along its gds (channel-length modulation)."""
        table = self.table(kind)
        drains = table.drains
        if vds in drains:
            return table.at(l, vds, vgs=vgs).id_w
        if vds < 0:
            raise tables.RangeError(f"{table.path}: Vds = {vds:g} V is negative")
        if vds < drains[0]:
            return table.at(l, drains[0], vgs=vgs).id_w * vds / drains[0]
        if vds >= drains[-1]:
            point = table.at(l, drains[-1], vgs=vgs)
            return point.id_w + point.gds_w * (vds - drains[-1])
        upper = next(index for index, drain in enumerate(drains) if drain > vds)
        low, high = drains[upper - 1], drains[upper]
        share = (vds - low) / (high - low)
        return ((1 - share) * table.at(l, low, vgs=vgs).id_w
                + share * table.at(l, high, vgs=vgs).id_w)

    def small_signal(self, kind: str, current: float, width: float, l: float, vds: float,
                     step: float = 0.005) -> tuple:
        """(gm, gds) in uS of a device carrying current (uA) at any Vds, as slopes of the
        sizing's own Id/W (straight between the tabled Vds): a fold device at 0.15 V to
        0.2 V sits between the tables' 0.1 V and 0.3 V."""
        gate = self.vgs(kind, current, width, l, vds)
        gm = width * (self.id_w(kind, l, vds, gate + step)
                      - self.id_w(kind, l, vds, gate - step)) / (2 * step)
        low = max(vds - step, 0.0)
        gds = width * (self.id_w(kind, l, vds + step, gate)
                       - self.id_w(kind, l, low, gate)) / (vds + step - low)
        return gm, gds

    def mirrored(self, kind: str, current: float, density: float, l: float, vds: float,
                 vds_in: float = 0.3) -> float:
        """A mirror output's current (uA) for current at the input's density (uA/um): the
        input a diode at vds_in, the output at vds (V)."""
        gate = self.table(kind).at(l, 0.3, id_w=density).vgs
        return current * self.id_w(kind, l, vds, gate) / self.id_w(kind, l, vds_in, gate)


def solve(function, low: float, high: float, what: str, steps: int = 40) -> float:
    """The root of an increasing function between low and high by bisection, a fixed
    count of steps; no sign change fails, naming what was solved."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ValueError(f"cannot solve {what}: no root between {low:g} and {high:g} "
                         f"({f_low:.3g}, {f_high:.3g})")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rppd_ohm(spec: tuple) -> float:
    """A string's hand figure at typical: n (RSH l / (w + DW) + 2 RC / w)."""
    w, l, n = spec
    return n * rppd_string.segment_ohm(w, l)


def reference(s: Sizes, d: Devices) -> float:
    """The beta multiplier's current (uA) in MB3, the pmos diode: Vgs(MB1) = Vgs(MB2) +
    I R, from the tables at L = bias_l_n, the diodes at Vds 0.3 V and MB2 at its own. MB4
    mirrors MB3 into MB1 at a Vsd of VDD - Vgs(MB1), which raises MB1's current with
    VDD; MB2's source sits I R over its bulk."""
    resistance = rppd_ohm(s.rbias)

    def gap(current):
        drop = current * 1e-6 * resistance
        diode_p = d.vgs("p", current, s.bias_w_p, s.bias_l_p)
        diode_n = d.vgs("n", current, s.bias_w_n, s.bias_l_n)
        mirrored = d.mirrored("p", current, current / s.bias_w_p, s.bias_l_p,
                              d.vdd - diode_n, diode_p)
        diode_n = d.vgs("n", mirrored, s.bias_w_n, s.bias_l_n)
        lower = d.vgs("n", current, s.bias_w_n * s.bias_k, s.bias_l_n,
                      d.vdd - diode_p - drop, drop)
        return lower + drop - diode_n
    return solve(gap, 0.5, 60.0, f"the reference at {d.where}")


def scale(s: Sizes, d: Devices) -> float:
    return reference(s, d) / s.iref


def tail_share(d: Devices, kind: str, tail: float, pair_w: float, pair_l: float,
               switch_w: float, switch_l: float, vcm: float, vref: float) -> tuple:
    """(source voltage, switch current) of a tail shared by a pair at common mode vcm and
    a switch whose gate is at vref: pair and switch currents add to the tail."""
    if kind == "n":
        def total(source):
            vsb = max(source, 0.0)
            return -(2 * d.current("n", vcm - source, pair_w, pair_l, 0.6, vsb)
                     + d.current("n", vref - source, switch_w, switch_l, 0.6, vsb) - tail)
        source = solve(total, -0.6, vcm, f"the nmos tail node at {d.where}")
        return source, d.current("n", vref - source, switch_w, switch_l, 0.6, max(source, 0.0))

    def total(source):
        vsb = max(d.vdd - source, 0.0)
        return (2 * d.current("p", source - vcm, pair_w, pair_l, 0.6, vsb)
                + d.current("p", source - vref, switch_w, switch_l, 0.6, vsb) - tail)
    source = solve(total, vcm, d.vdd + 0.6, f"the pmos tail node at {d.where}")
    return source, d.current("p", source - vref, switch_w, switch_l, 0.6,
                             max(d.vdd - source, 0.0))


def enable_emitter(s: Sizes, d: Devices, k: float) -> float:
    """The emitter of an enable npn (QE, QRP), which is the drain of the nmos sink
    under it: the folding base less the npn's Vbe at the switch reference's current.
    The base rides on VDD until QB conducts."""
    base = min(npn_base(s, d, k), d.vdd)
    return max(base - d.npn.at(s.enable_nx, 0.0, s.iswitch_ref * k).vbe, 0.0)


def references(s: Sizes, d: Devices, k: float, steal_p: float = 0.0) -> tuple:
    """(Vref_n, Vref_p): each a replica of its switch at the reference current plus I R,
    less what the interlock steals (uA) from the pmos reference's node."""
    # The nmos sinks MEN and MRPS stand under the enable npns, at the emitter's voltage;
    # MRNS mirrors MEN's current through the diode MEP at about 0.6 V.
    emitter = enable_emitter(s, d, k)
    enable = d.mirrored("n", s.iswitch_ref * k, s.iref * k / s.bias_w_n, s.bias_l_n, emitter)
    feed_n = 0.0 if enable <= 0 else d.mirrored(
        "p", enable, enable / (s.unit_p * s.iswitch_ref), s.bias_l_p, 0.6)
    feed_p = enable
    current_n = feed_n
    current_p = max(feed_p - steal_p, 0.0)
    replica_n = s.switch_n[0] * s.iswitch_ref / s.ib
    replica_p = s.switch_p[0] * s.iswitch_ref / s.ib
    drop_n = current_n * 1e-6 * rppd_ohm(s.rswitch_n)
    drop_p = current_p * 1e-6 * rppd_ohm(s.rswitch_p)
    vref_n = 0.0 if current_n <= 0 else (d.vgs("n", current_n, replica_n, s.switch_n[1], 0.3, drop_n)
                                         + drop_n)
    vref_p = d.vdd if current_p <= 0 else (d.vdd - drop_p - d.vgs("p", current_p, replica_p,
                                                                  s.switch_p[1], 0.3, drop_p))
    return vref_n, vref_p


def input_gm(s: Sizes, d: Devices, k: float) -> dict:
    """gm (uS) of one device of each pair at I_b / 2 and at 2 I_b (the pair alone)."""
    found = {}
    for kind, width, l in (("n", s.width_n, s.input_n[1]), ("p", s.width_p, s.input_p[1])):
        for label, current in (("mid", s.ib * k / 2), ("alone", 2 * s.ib * k)):
            point = d.point(kind, current, width, l, 0.6)
            found[(kind, label)] = point.gm_id * current
    return found


def output_gates(s: Sizes, d: Devices, i_n: float, i_p: float, out: float) -> tuple:
    """(NG, PG) that carry i_n and i_p (uA) in the output devices with OUT at out."""
    ng = d.vgs("n", i_n, s.out_n[0], s.out_n[1], max(out, 0.02))
    pg = d.vdd - d.vgs("p", i_p, s.out_p[0], s.out_p[1], max(d.vdd - out, 0.02))
    return ng, pg


def sensed(s: Sizes, d: Devices, k: float, outputs: tuple, nodes: dict) -> dict:
    """The minimum-current loop's branch currents (uA) for the output currents, gates and
    OUT in outputs (i_n, i_p, ng, pg, out): each sense device is one finger of its output
    device, so it carries 1 / sense of it, moved by the channel-length modulation between
    its drain and OUT; each mirror copy sits at the drain voltage its node gives it."""
    i_n, i_p, ng, pg, out = outputs
    l_n, l_p = s.out_n[1], s.out_p[1]
    vds_n, vds_p = max(out, 0.02), max(d.vdd - out, 0.02)
    found = {"sn": i_n / s.sense * d.id_w("n", l_n, nodes["sen"], ng) / d.id_w("n", l_n, vds_n, ng)}
    for copy, node in (("p1", "tll"), ("p2", "sep"), ("p3", "tlb")):
        found[copy] = (i_p / s.sense * d.id_w("p", l_p, d.vdd - nodes[node], d.vdd - pg)
                       / d.id_w("p", l_p, vds_p, d.vdd - pg))
    density_n = found["sn"] / s.sense_mirror_p[0]
    density_p = found["p2"] / s.sense_mirror_n[0]
    found["na"] = d.mirrored("p", found["sn"], density_n, s.sense_mirror_p[1], d.vdd - nodes["tla"],
                             d.vdd - nodes["sen"])
    found["nb"] = d.mirrored("p", found["sn"], density_n, s.sense_mirror_p[1], d.vdd - nodes["tlb"],
                             d.vdd - nodes["sen"])
    found["pa"] = d.mirrored("n", found["p2"], density_p, s.sense_mirror_n[1], nodes["tla"],
                             nodes["sep"])
    found["ih"] = d.mirrored("p", s.ih * k, s.iref * k / s.bias_w_p, s.bias_l_p,
                             d.vdd - nodes["tlr"])
    return found


def stacks(s: Sizes, d: Devices, k: float, outputs: tuple) -> dict:
    """The two translinear stacks for outputs (i_n, i_p, ng, pg, out): left = Vgs(MT1) + Vgs(MT2)
    with MT1 at In' and MT2 at Ip', right = Vgs(MT3) + Vgs(MT4) with MT3 at
    In' + Ip' + Ih and MT4 at Ih; the node voltages come from three rounds."""
    low, high = s.translinear_low, s.translinear_high
    nodes = {"sen": d.vdd - 0.35, "tla": 0.3, "tll": 0.6, "tlb": 0.3, "tlr": 0.6, "sep": 0.3}
    for _ in range(3):
        i = sensed(s, d, k, outputs, nodes)
        t1 = max(i["na"] + i["p1"] - i["pa"], 0.02)
        t3 = i["nb"] + i["p3"] + i["ih"]
        nodes["tla"] = d.vgs("n", t1, *low)
        nodes["tll"] = nodes["tla"] + d.vgs("n", i["p1"], *high, 0.3, nodes["tla"])
        nodes["tlb"] = d.vgs("n", t3, *low)
        nodes["tlr"] = nodes["tlb"] + d.vgs("n", i["ih"], *high, 0.3, nodes["tlb"])
        nodes["sen"] = d.vdd - d.vgs("p", i["sn"], *s.sense_mirror_p)
        nodes["sep"] = d.vgs("n", i["p2"], *s.sense_mirror_n)
    nodes.update({f"i_{name}": value for name, value in i.items()})
    nodes["gap"] = nodes["tll"] - nodes["tlr"]
    return nodes


def replica_gates(s: Sizes, d: Devices, feed_n: float, feed_p: float) -> tuple:
    """(vbn, vbp): each replica stack, one output finger under a class-AB replica, at the
    current its feed gives it (uA)."""
    half = s.i_float / 2
    lower = d.vgs("n", feed_n, s.finger_n, s.out_n[1], 0.3)
    vbn = lower + d.vgs("n", feed_n, s.ab_n[0] * s.irep_n / half, s.ab_n[1], 0.3, lower)
    upper = d.vgs("p", feed_p, s.finger_p, s.out_p[1], 0.3)
    vbp = d.vdd - upper - d.vgs("p", feed_p, s.ab_p[0] * s.irep_p / half, s.ab_p[1], 0.3)
    return vbn, vbp


def class_ab(s: Sizes, d: Devices, k: float, i_f: float, out: float) -> dict:
    """The output stage with OUT at out and RL to mid-supply: the output currents that
    balance the translinear stacks (the device that carries less is the unknown, the
    other adds the load's current), their gates, and the voltage tcd at the pair's
    output that drives both replica feeds, found where the floating pair carries I_F.
    A drive outside the feeds' range is reported as found = False."""
    load = (d.vdd / 2 - out) / RL_OHM * 1e6

    def currents(lesser):
        return (lesser + load, lesser) if load >= 0 else (lesser, lesser - load)

    def gap(lesser):
        i_n, i_p = currents(lesser)
        return stacks(s, d, k, (i_n, i_p, *output_gates(s, d, i_n, i_p, out), out))["gap"]
    lesser = solve(gap, 0.5, 400.0, f"the class-AB loop at {d.where}, OUT {out:.3f} V")
    i_n, i_p = currents(lesser)
    ng, pg = output_gates(s, d, i_n, i_p, out)
    state = stacks(s, d, k, (i_n, i_p, ng, pg, out))
    copy_w = s.unit_p * s.loop_tail / 2

    def split(drive):
        """The feeds and the floating pair's currents for the feeds' gates at VDD - drive."""
        feed_n = d.current("p", drive, s.unit_p * s.irep_n, s.bias_l_p, 0.6)
        copy = d.current("p", drive, copy_w, s.bias_l_p, 0.6)
        feed_p = d.mirrored("n", copy * s.irep_p / (s.loop_tail / 2),
                            copy / (s.unit_n * s.loop_tail / 2), s.bias_l_n, 0.3)
        vbn, vbp = replica_gates(s, d, feed_n, feed_p)
        across = max(pg - ng, 0.0)
        ab_n = d.current("n", vbn - ng, s.ab_n[0], s.ab_n[1], across, ng)
        ab_p = d.current("p", pg - vbp, s.ab_p[0], s.ab_p[1], across)
        return ab_n, ab_p, feed_n, feed_p, vbn, vbp, copy

    # Take the drive from the feeds' least current to the table's top
    low = d.vgs("p", 0.05 * s.irep_n * k, s.unit_p * s.irep_n, s.bias_l_p, 0.6)
    high = d.vgs("p", 4 * s.irep_n * k, s.unit_p * s.irep_n, s.bias_l_p, 0.6)
    try:
        drive = solve(lambda v: sum(split(v)[:2]) - i_f, low, high,
                      f"the class-AB control at {d.where}, OUT {out:.3f} V")
        found = True
    except ValueError:
        drive = high if sum(split(high)[:2]) < i_f else low
        found = False
    ab_n, ab_p, feed_n, feed_p, vbn, vbp, copy = split(drive)
    half = s.loop_tail * k / 2
    tcs = state["tll"] - d.vgs("n", half, *s.comparator, 0.3, 0.1)
    state.update({"i_n": i_n, "i_p": i_p, "ng": ng, "pg": pg, "ab_n": ab_n, "ab_p": ab_p,
                  "feed_n": feed_n, "feed_p": feed_p, "vbn": vbn, "vbp": vbp, "copy": copy,
                  "tcd": d.vdd - drive, "tcs": tcs, "found": found})
    return state


def npn_base(s: Sizes, d: Devices, k: float) -> float:
    """V_B of the folding npn pair: the base-bias npn QB's Vbe plus I R of its rppd."""
    return d.npn.at(s.base_nx, 0.0, s.ibase * k).vbe + s.ibase * k * 1e-6 * rppd_ohm(s.rbase)


def fold_drains(s: Sizes, d: Devices, k: float, i_f: float) -> tuple:
    """(Vds of the bottom sinks, Vsd of the top sources) at floating current i_f (uA):
    the npn's emitter, V_B - Vbe, and VDD less the pmos cascode's source, Vsg(MCBD) +
    I R - Vsg(MC1), the cascode carrying i_f."""
    emitter = npn_base(s, d, k) - d.npn.at(s.npn_nx, 0.0, i_f / (2 * s.npn_units)).vbe
    current = s.icascode * k
    drop = current * 1e-6 * rppd_ohm(s.rcascode)
    gate = d.vgs("p", current, s.cascode[0] * s.icascode / s.i_sink, s.cascode[1], 0.3, drop)
    top = gate + drop - d.vgs("p", i_f, s.cascode[0], s.cascode[1], 0.3)
    top = gate + drop - d.vgs("p", i_f, s.cascode[0], s.cascode[1], 0.3, max(top, 0.0))
    return max(emitter, 0.02), max(top, 0.02)


def floating_current(s: Sizes, d: Devices, k: float) -> float:
    """I_F: the floating pmos and nmos at the gate voltages their stacks give, with the
    bottom and top mirrors' gates at the Vgs of their devices at I_F + I_b / 2 and at
    the drain voltages the npn and the pmos cascode leave them, and between those gates
    the VDD that is left. The replicas are diodes at about 0.3 V; the sinks and sources
    run at 0.15 V to 0.2 V, so they need more Vgs and the floating pair gets less."""
    half = s.i_float / 2
    ref = s.ifloat_ref * k

    # Feed each replica stack from a bias mirror at the drain voltage the stack leaves
    # it: the nmos sink MFPS sits under the pmos stack at about 0.15 V at ss.
    def stack_n(current):
        f1 = d.vgs("n", current, s.bottom_w * s.ifloat_ref / s.i_sink, s.bottom[1])
        return f1 + d.vgs("n", current, s.float_n[0] * s.ifloat_ref / half, s.float_n[1],
                          0.3, f1)

    def stack_p(current):
        return (d.vgs("p", current, s.float_p[0] * s.ifloat_ref / half, s.float_p[1])
                + d.vgs("p", current, s.top_w * s.ifloat_ref / s.i_sink, s.top[1]))

    ref_n, ref_p = ref, ref
    for _ in range(3):
        vbf, vbfp = stack_n(ref_n), d.vdd - stack_p(ref_p)
        ref_n = d.mirrored("p", ref, s.iref * k / s.bias_w_p, s.bias_l_p, max(d.vdd - vbf, 0.0))
        ref_p = d.mirrored("n", ref, s.iref * k / s.bias_w_n, s.bias_l_n, max(vbfp, 0.0))
    vbf, vbfp = stack_n(ref_n), stack_p(ref_p)

    def gap(i_f):
        sink = i_f + s.ib * k / 2
        vds_bottom, vsd_top = fold_drains(s, d, k, i_f)
        try:
            xlb = d.vgs("n", sink, s.bottom_w, s.bottom[1], vds_bottom)
            xlt = d.vgs("p", sink, s.top_w, s.top[1], vsd_top)
        except ValueError:
            # The sink or source can't carry i_f at its drain voltage: i_f is too large.
            return i_f
        across = max(d.vdd - xlt - xlb, 0.0)
        return (i_f - d.current("n", vbf - xlb, s.float_n[0], s.float_n[1], across, xlb)
                - d.current("p", vbfp - xlt, s.float_p[0], s.float_p[1], across))
    return solve(gap, 0.2, 4 * s.i_float, f"the floating current at {d.where}")


def switch_share(s: Sizes, d: Devices, kind: str, tail: float, vcm: float, vref: float) -> float:
    """The share of its tail a switch takes; where the tail can't conduct it all (at low
    VDD), the switch's share of what both would conduct at the rail."""
    if kind == "n":
        pair_w, pair_l, switch = s.width_n, s.input_n[1], s.switch_n
    else:
        pair_w, pair_l, switch = s.width_p, s.input_p[1], s.switch_p
    try:
        _, current = tail_share(d, kind, tail, pair_w, pair_l, switch[0], switch[1], vcm, vref)
        return current / tail
    except ValueError:
        source = 0.0 if kind == "n" else d.vdd
        sign = 1 if kind == "n" else -1
        pair = 2 * d.current(kind, sign * (vcm - source), pair_w, pair_l, 0.6)
        alone = d.current(kind, sign * (vref - source), switch[0], switch[1], 0.6)
        return alone / (pair + alone) if pair + alone > 0 else 0.0


def interlock_gain(s: Sizes, d: Devices, k: float, vdd: float) -> tuple:
    """(a_n, a_p, 9 a_n a_p) at supply vdd and common mode vdd / 2, the interlock in
    place: the current the nmos switch sends into its 3x mirror's input is mirrored out
    of the pmos switch's reference, which collapses once it passes that reference's
    current. The interlock is one-sided, so there is one state; the tails are held at
    I_b, which overstates them at a low VDD."""
    point = Devices(d.mos, d.hbt, vdd, d.folder)
    tail = s.ib * k
    vref_n, vref_p = references(s, point, k)
    a_n = 0.0 if vref_n <= 0 else switch_share(s, point, "n", tail, vdd / 2, vref_n)
    steal_p = a_n * tail * s.interlock_p / (4 * s.mirror3_p[0])
    _, vref_p = references(s, point, k, steal_p)
    a_p = 0.0 if vref_p >= vdd else switch_share(s, point, "p", tail, vdd / 2, vref_p)
    return a_n, a_p, 9 * a_n * a_p


def saturation_vds(d: Devices, kind: str, current: float, width: float, l: float,
                   share: float = 0.5) -> float:
    """The Vds at which a device whose gate is set for current (uA) at 0.3 V passes
    share of it: the knee of a sink that starts to conduct."""
    gate = d.vgs(kind, current, width, l, 0.3)
    full = d.id_w(kind, l, 0.3, gate)
    return solve(lambda vds: d.id_w(kind, l, vds, gate) - share * full, 0.0, 0.3,
                 f"the {kind}mos knee at {d.where}")


def hold_supplies(s: Sizes, d: Devices, k: float) -> dict:
    """The supplies at which, while VDD ramps, the switch references start and the
    input pairs can take their tails. A reference starts when its enable npn, its base
    riding on VDD, passes half the reference's current over the sink's knee. A pair at
    0.1 VDD (pmos) or 0.9 VDD (nmos) needs its Vgs at half the tail a device plus its
    tail's knee over the rail, and a folding stage that conducts: the floating nmos's
    gate stack (MSR, MFNR) at half its current."""
    current = s.iswitch_ref * k
    vbe = d.npn.at(s.enable_nx, 0.0, current / 2).vbe
    knee = saturation_vds(d, "n", current, s.unit_n * s.iswitch_ref, s.bias_l_n)
    tail = s.ib * k
    pair_p = (d.vgs("p", tail / 2, s.width_p, s.input_p[1], 0.6)
              + saturation_vds(d, "p", tail, s.unit_p * s.ib, s.bias_l_p)) / 0.9
    pair_n = (d.vgs("n", tail / 2, s.width_n, s.input_n[1], 0.6)
              + saturation_vds(d, "n", tail, s.unit_n * s.ib, s.bias_l_n)) / 0.9
    feed = s.ifloat_ref * k / 2
    lower = d.vgs("n", feed, s.bottom_w * s.ifloat_ref / s.i_sink, s.bottom[1])
    fold = lower + d.vgs("n", feed, s.float_n[0] * s.ifloat_ref / (s.i_float / 2),
                         s.float_n[1], 0.3, lower)
    return {"vbe": vbe, "knee": knee, "references": vbe + knee, "pmos pair": pair_p,
            "nmos pair": pair_n, "fold": fold}


def startup_pull(s: Sizes, d: Devices) -> float:
    """The start-up pull-up's current (uA): its gate at VSS and its drain held near VSS,
    so Vsg = Vsd = VDD. Longer than the tables, it is read at their longest L and scaled
    by that L over its own (the square law's 1 / L; it reads low by 15 % or so)."""
    w, l = s.startup_pull
    longest = d.p.lengths[-1]
    return d.id_w("p", longest, d.vdd, min(d.vdd, 1.2)) * w * longest / l


def collector_need(s: Sizes, f: dict) -> float:
    """The summing node's resistance (Ohm) at which the dc gain is the table's 65 dB:
    10^(65 / 20) / (gm_in (gm_out,n + gm_out,p) RL), gm_in at mid-supply."""
    gain = 10 ** (GAIN_LEAST_DB / 20)
    return gain / ((f["gm_n_mid"] + f["gm_p_mid"]) * 1e-6 * f["gm_out"] * RL_OHM)


def miller_ff(s: Sizes) -> float:
    """One Miller array, fF: the cmim_array bench's hand figure of its units at tt."""
    w, l, units = s.miller
    return units * cmim_bench.mim_ff(w, l)


def miller_f(s: Sizes) -> float:
    """Cc of the two-stage loop, F: both Miller arrays."""
    return 2 * miller_ff(s) * 1e-15


def output_pole_mhz(gm_out: float, c1: float, cc: float) -> float:
    """p2 = gm_out / (2 pi (CL + C1 + C1 CL / Cc)), MHz, with gm_out in S."""
    return gm_out / (2 * math.pi * (CL_F + c1 + c1 * CL_F / cc)) / 1e6


def loop_headroom(s: Sizes, d: Devices, k: float, state: dict) -> dict:
    """{device: (voltage across it, its vdss)} for every current source, feed, sense
    device and mirror output of the class-AB loop, and the floating pair, in one state."""
    def sat(kind, current, w, l):
        # Take a device nearly off at the tables' least density
        return d.point(kind, max(current, 0.002 * w), w, l, 0.3).vdsat
    wn, wp = s.finger_n, s.finger_p
    vdd = d.vdd
    half = s.loop_tail * k / 2
    return {
        "MVNS": (vdd - state["vbn"], sat("p", state["feed_n"], s.unit_p * s.irep_n, s.bias_l_p)),
        "MVPS": (state["vbp"], sat("n", state["feed_p"], s.unit_n * s.irep_p, s.bias_l_n)),
        "MIH": (vdd - state["tlr"], sat("p", state["i_ih"], s.unit_p * s.ih, s.bias_l_p)),
        "MSNA": (vdd - state["tla"], sat("p", state["i_na"], *s.sense_mirror_p)),
        "MSNB": (vdd - state["tlb"], sat("p", state["i_nb"], *s.sense_mirror_p)),
        "MSN": (state["sen"], sat("n", state["i_sn"], wn, s.out_n[1])),
        "MSP1": (vdd - state["tll"], sat("p", state["i_p1"], wp, s.out_p[1])),
        "MSP3": (vdd - state["tlb"], sat("p", state["i_p3"], wp, s.out_p[1])),
        "MSPA": (state["tla"], sat("n", state["i_pa"], *s.sense_mirror_n)),
        "MCT": (state["tcs"], sat("n", s.loop_tail * k, s.unit_n * s.loop_tail, s.bias_l_n)),
        "MCR": (state["tcd"] - state["tcs"], sat("n", half, *s.comparator)),
        "MCD": (vdd - state["tcd"], sat("p", half, *s.comparator_load)),
        "class-AB pair": (state["pg"] - state["ng"], max(
            sat("n", state["ab_n"], *s.ab_n), sat("p", state["ab_p"], *s.ab_p)))}


def loop_supply(s: Sizes, k: float, state: dict) -> float:
    """The class-AB loop's current from VDD (uA): the nmos sense and its two copies, three
    pmos sense devices, Ih, the pair's tail, the control copy and both replica feeds."""
    return (state["i_sn"] + state["i_na"] + state["i_nb"] + state["i_p1"] + state["i_p2"]
            + state["i_p3"] + state["i_ih"] + s.loop_tail * k + state["copy"]
            + state["feed_n"] + state["feed_p"])


def output_state(s: Sizes, d: Devices, f: dict, out: float) -> tuple:
    """(nmos output current, pmos output current, nmos class-AB current) in uA with OUT
    at out and RL to mid-supply, from the class-AB loop; kept in f by OUT."""
    states = f.setdefault("states", {})
    key = round(out, 6)
    if key not in states:
        states[key] = class_ab(s, d, f["k"], f["i_float"], out)
    state = states[key]
    return state["i_n"], state["i_p"], state["ab_n"]


def crest_states(s: Sizes, d: Devices, f: dict) -> dict:
    """The class-AB loop's state at quiescent and at both THD crests: OUT at 0.17 V the
    nmos sinks the load's current over the pmos's, OUT at 0.97 V the other way round."""
    states = {}
    for label, out in (("quiescent", d.vdd / 2), ("crest 0.17 V", CREST_LOW_V),
                       ("crest 0.97 V", CREST_HIGH_V)):
        output_state(s, d, f, out)
        states[label] = f["states"][round(out, 6)]
    return states


def corner_figures(s: Sizes, d: Devices) -> dict:
    """Every figure the requirements read, at one point."""
    k = scale(s, d)
    f = {"k": k, "iref": s.iref * k, "ib": s.ib * k}
    f["i_float"] = floating_current(s, d, k)
    f.update({f"gm_{a}_{b}": v for (a, b), v in input_gm(s, d, k).items()})
    quiescent = class_ab(s, d, k, f["i_float"], d.vdd / 2)
    f["states"] = {round(d.vdd / 2, 6): quiescent}
    f["out_n_quiescent"], f["out_p_quiescent"] = quiescent["i_n"], quiescent["i_p"]
    pn = d.point("n", f["out_n_quiescent"], s.out_n[0], s.out_n[1], 0.6)
    pp = d.point("p", f["out_p_quiescent"], s.out_p[0], s.out_p[1], 0.6)
    f["gm_out"] = (pn.gm_id * f["out_n_quiescent"] + pp.gm_id * f["out_p_quiescent"]) * 1e-6
    f["c1"] = (pn.cgg_w * s.out_n[0] + pp.cgg_w * s.out_p[0]) * 1e-15
    return f


def loop_estimate(s: Sizes, d: Devices, f: dict, fraction: float) -> dict:
    """The unity-gain buffer's loop at an input common mode of fraction x VDD, as the
    loop bench measures it: below 0.5 the pmos pair alone at 2 I_b a device, above it the
    nmos pair alone, at 0.5 both at I_b / 2. Beside gm / (2 pi Cc) it takes

    - the share of each pair's signal current that reaches the Miller arrays: the fold
      node splits it between the cascode (the pmos MC2, or the npn's emitter) and the
      fold device's and pair device's output conductance;
    - the second stage's finite gain A2 = gm_out / (gds_out + 1 / RL) at OUT = Vcm;
    - the fold nodes' poles (the cascode's gm over the pair's and fold device's Cgd and
      the cascode's Cgs, or the npn's C from its ft), the fold mirrors' poles (half of
      each pair's signal passes the mirror: gm over both gates' Cgg), the output pole
      p2, the zero of Rz and Cc, and the pole of Rz / 2 with C1.

    The tables hold no junction capacitance, so the fold nodes' and mirrors' poles read
    high (review table, OA-9)."""
    k, ib, i_f = f["k"], f["ib"], f["i_float"]
    vcm = fraction * d.vdd
    if fraction < 0.5:
        n_device, p_device = 0.0, 2 * ib
        gm_n, gm_p = 0.0, f["gm_p_alone"]
    elif fraction > 0.5:
        n_device, p_device = 2 * ib, 0.0
        gm_n, gm_p = f["gm_n_alone"], 0.0
    else:
        n_device = p_device = ib / 2
        gm_n, gm_p = f["gm_n_mid"], f["gm_p_mid"]
    vds_bottom, vsd_top = fold_drains(s, d, k, i_f)

    def pair(kind, current, width, l):
        if current <= 0:
            return 0.0, 0.0
        point = d.point(kind, current, width, l, 0.3)
        return point.gds_w * width, point.cgd_w * width

    # Take the top path: the nmos pair's drains into the pmos cascode MC2.
    cascode = d.point("p", i_f, s.cascode[0], s.cascode[1], 0.3)
    gm_cascode = cascode.gm_id * i_f
    top_current = i_f + n_device
    top_gm, top_gds = d.small_signal("p", top_current, s.top_w, s.top[1], vsd_top)
    top = d.point("p", top_current, s.top_w, s.top[1], 0.3)
    pair_n_gds, pair_n_cgd = pair("n", n_device, s.width_n, s.input_n[1])
    share_top = gm_cascode / (gm_cascode + top_gds + pair_n_gds)
    node_top = pair_n_cgd + top.cgd_w * s.top_w + cascode.cgs_w * s.cascode[0]
    pole_top = 1e3 * gm_cascode / (2 * math.pi * node_top)
    mirror_top = 1e3 * top_gm / (2 * math.pi * 2 * top.cgg_w * s.top_w)

    # Take the bottom path: the pmos pair's drains into the npn's emitters.
    per_device = i_f / (2 * s.npn_units)
    npn = d.npn.at(s.npn_nx, 0.0, per_device)
    gm_npn = 2 * s.npn_units * npn.gm_ac * 1e3
    sink_current = i_f + p_device
    sink_gm, sink_gds = d.small_signal("n", sink_current, s.bottom_w, s.bottom[1], vds_bottom)
    sink = d.point("n", sink_current, s.bottom_w, s.bottom[1], 0.3)
    pair_p_gds, pair_p_cgd = pair("p", p_device, s.width_p, s.input_p[1])
    share_bottom = gm_npn / (gm_npn + sink_gds + pair_p_gds)
    node_bottom = pair_p_cgd + sink.cgd_w * s.bottom_w + gm_npn / (2 * math.pi * npn.ft)
    pole_bottom = 1e3 * gm_npn / (2 * math.pi * node_bottom)
    mirror_bottom = 1e3 * sink_gm / (2 * math.pi * 2 * sink.cgg_w * s.bottom_w)

    # Take the output stage at OUT = Vcm.
    i_n, i_p, _ = output_state(s, d, f, vcm)
    out_gm_n, out_gds_n = d.small_signal("n", i_n, s.out_n[0], s.out_n[1], vcm)
    out_gm_p, out_gds_p = d.small_signal("p", i_p, s.out_p[0], s.out_p[1], d.vdd - vcm)
    gm_out = out_gm_n + out_gm_p
    gain_2 = gm_out / (out_gds_n + out_gds_p + 1e6 / RL_OHM)
    cc = miller_f(s)
    c1 = f["c1"]
    p2 = output_pole_mhz(gm_out * 1e-6, c1, cc)
    half_rz = rppd_ohm(s.rzero) / 2
    zero = 1 / (2 * math.pi * cc * (half_rz - 1e6 / gm_out)) / 1e6
    pole_rz = 1 / (2 * math.pi * half_rz * c1) / 1e6

    signal = gm_n * share_top + gm_p * share_bottom
    gbw = signal * 1e-6 / (2 * math.pi * cc * (1 + 1 / gain_2)) / 1e6

    def path(frequency, node, mirror):
        return (1 + 1 / (1 + 1j * frequency / mirror)) / 2 / (1 + 1j * frequency / node)

    def first_stage(frequency):
        """The first stage's transfer over its low-frequency value."""
        value = (gm_n * share_top * path(frequency, pole_top, mirror_top)
                 + gm_p * share_bottom * path(frequency, pole_bottom, mirror_bottom))
        return value / signal

    def magnitude(frequency):
        rest = first_stage(frequency) * (1 + 1j * frequency / zero) / (
            (1 + 1j * frequency / p2) * (1 + 1j * frequency / pole_rz))
        return gbw / frequency * abs(rest)

    def phase(frequency):
        """Degrees, each factor's angle summed so that nothing wraps."""
        return (-90 + math.degrees(cmath.phase(first_stage(frequency)))
                + math.degrees(math.atan(frequency / zero))
                - math.degrees(math.atan(frequency / p2))
                - math.degrees(math.atan(frequency / pole_rz)))

    # Solve in log frequency; both |T| and the phase fall with it.
    ugf = solve(lambda x: -math.log(magnitude(math.exp(x))), math.log(0.1), math.log(1e3),
                f"the loop's unity crossing at {d.where}, {fraction:g} VDD", 60)
    ugf = math.exp(ugf)
    if phase(1e3) > -135:
        turn = float("inf")
    else:
        turn = math.exp(solve(lambda x: -135 - phase(math.exp(x)), math.log(0.1),
                              math.log(1e3), f"the loop's -135 deg point at {d.where}", 60))
    found = {"gm": gm_n + gm_p, "share_top": share_top, "share_bottom": share_bottom,
             "gain_2": gain_2, "gbw": gbw, "ugf_poles": ugf, "pm_poles": 180 + phase(ugf),
             "turn_poles": turn, "p2": p2, "zero": zero, "pole_rz": pole_rz,
             "pole_top": pole_top, "pole_bottom": pole_bottom, "mirror_top": mirror_top,
             "mirror_bottom": mirror_bottom}
    found.update(loop_nodal(s, d, f, fraction))
    return found


class Network:
    """Nodal admittances of a small-signal circuit at one frequency; ground and every
    bias node are named "0"."""

    def __init__(self, nodes: list, omega: float):
        self.index = {name: place for place, name in enumerate(nodes)}
        self.omega = omega
        self.matrix = np.zeros((len(nodes), len(nodes)), complex)

    def admittance(self, a: str, b: str, value: complex) -> None:
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row in self.index and column in self.index:
                self.matrix[self.index[row], self.index[column]] += sign * value

    def capacitor(self, a: str, b: str, farad: float) -> None:
        self.admittance(a, b, 1j * self.omega * farad)

    def transconductance(self, source: str, sink: str, plus: str, minus: str, value: float):
        """A current value (v(plus) - v(minus)) that leaves node source and enters sink."""
        for node, sign in ((source, 1), (sink, -1)):
            for control, weight in ((plus, 1), (minus, -1)):
                if node in self.index and control in self.index:
                    self.matrix[self.index[node], self.index[control]] += sign * weight * value

    def solve(self, driven: str) -> dict:
        """Node voltages with the node driven held at 1 V."""
        k = self.index[driven]
        keep = [place for place in range(len(self.index)) if place != k]
        values = np.linalg.solve(self.matrix[np.ix_(keep, keep)], -self.matrix[keep, k])
        values = np.insert(values, k, 1.0)
        return {name: values[place] for name, place in self.index.items()}


def mos_element(d: Devices, kind: str, current: float, width: float, l: float, vds: float,
                vsb: float = 0.0) -> dict:
    """A device's small signal: gm, gds, gmb in S and its capacitances in F, from the
    tables at its current (uA) and Vds; a device that carries less than the tables'
    current near Vgs = 0 keeps only its capacitances there."""
    off = d.table(kind).at(l, 0.3, vgs=0.0)
    # Take a device within the small-signal step of Vgs = 0 as off as well
    if current / width <= off.id_w or d.vgs(kind, current, width, l, vds) < 0.01:
        point = off
        gm = gds = gmb = 0.0
    else:
        point = d.point(kind, current, width, l, 0.3)
        gm, gds = d.small_signal(kind, current, width, l, vds)
        gm, gds = gm * 1e-6, gds * 1e-6
        # Take gmb as gm times the slope of Vgs against Vsb in the body table
        density = current / width
        slope = (d.shift(kind, l, density, vsb + 0.05) - d.shift(kind, l, density, vsb)) / 0.05
        gmb = gm * slope
    femto = 1e-15 * width
    return {"gm": gm, "gds": gds, "gmb": gmb, "cgs": point.cgs_w * femto,
            "cgd": point.cgd_w * femto,
            "cgb": max(point.cgg_w - point.cgs_w - point.cgd_w, 0.0) * femto,
            "cdb": point.cjd_w * femto, "csb": point.cjs_w * femto}


def add_mos(network: Network, element: dict, drain: str, gate: str, source: str, bulk: str):
    network.transconductance(drain, source, gate, source, element["gm"])
    network.transconductance(drain, source, bulk, source, element["gmb"])
    network.admittance(drain, source, element["gds"])
    network.capacitor(gate, source, element["cgs"])
    network.capacitor(gate, drain, element["cgd"])
    network.capacitor(gate, bulk, element["cgb"])
    network.capacitor(drain, bulk, element["cdb"])
    network.capacitor(source, bulk, element["csb"])


def loop_nodal(s: Sizes, d: Devices, f: dict, fraction: float) -> dict:
    """The loop gain of the unity-gain buffer at an input common mode of fraction x VDD,
    by nodal analysis of the signal path: both pairs and their tail nodes, the folding
    nodes, both cascoded mirrors joined through the floating pair, the class-AB pair, the
    output devices, both Miller paths and the load, with every device's gm, gds, gmb,
    gate and junction capacitances from the tables at its current. INN is driven and
    T = -v(OUT) / v(INN); bias nodes are at ac ground. Returns ugf (MHz), pm (deg), turn
    (MHz, the -135 deg point) and crossings."""
    k, ib, i_f = f["k"], f["ib"], f["i_float"]
    vcm, vdd = fraction * d.vdd, d.vdd
    if fraction < 0.5:
        n_device, p_device, switch_n = 0.0, 2 * ib, ib
    elif fraction > 0.5:
        n_device, p_device, switch_n = 2 * ib, 0.0, 0.0
    else:
        n_device = p_device = ib / 2
        switch_n = 0.0
    vds_bottom, vsd_top = fold_drains(s, d, k, i_f)
    elements = {
        "pair_n": mos_element(d, "n", n_device, s.width_n, s.input_n[1], 0.3,
                              max(vcm - 0.3, 0.0)),
        "pair_p": mos_element(d, "p", p_device, s.width_p, s.input_p[1], 0.3,
                              max(vdd - vcm - 0.35, 0.0)),
        "tail_n": mos_element(d, "n", 2 * n_device or ib, s.unit_n * s.ib, s.bias_l_n, 0.2),
        "tail_p": mos_element(d, "p", 2 * p_device or ib, s.unit_p * s.ib, s.bias_l_p, 0.2),
        "switch_n": mos_element(d, "n", switch_n, *s.switch_n, 0.3),
        "switch_p": mos_element(d, "p", ib if fraction > 0.5 else 0.0, *s.switch_p, 0.3),
        "top": mos_element(d, "p", i_f + n_device, s.top_w, s.top[1], vsd_top),
        "cascode": mos_element(d, "p", i_f, *s.cascode, 0.3, vsd_top),
        "bottom": mos_element(d, "n", i_f + p_device, s.bottom_w, s.bottom[1], vds_bottom),
        "float_n": mos_element(d, "n", i_f / 2, *s.float_n, 0.3, 0.3),
        "float_p": mos_element(d, "p", i_f / 2, *s.float_p, 0.3)}
    i_n, i_p, ab_n = output_state(s, d, f, vcm)
    elements["ab_n"] = mos_element(d, "n", ab_n, *s.ab_n, 0.3, 0.3)
    elements["ab_p"] = mos_element(d, "p", i_f - ab_n, *s.ab_p, 0.3)
    elements["out_n"] = mos_element(d, "n", i_n, *s.out_n, max(vcm, 0.1))
    elements["out_p"] = mos_element(d, "p", i_p, *s.out_p, max(vdd - vcm, 0.1))
    npn = d.npn.at(s.npn_nx, 0.0, i_f / (2 * s.npn_units))
    # Each side of the npn pair is 2 x npn_units devices in parallel (ABBA)
    gm_npn = 2 * s.npn_units * npn.gm_ac * 1e-3
    c_emitter = gm_npn / (2 * math.pi * npn.ft * 1e9)
    junction = d.collector.at(s.npn_nx, 5.0, 0.3)
    c_collector = 2 * s.npn_units * (junction.cbc + junction.ccs) * 1e-15
    cc = miller_ff(s) * 1e-15
    rz = rppd_ohm(s.rzero)
    state = f["states"][round(vcm, 6)]
    elements.update(loop_elements(s, d, f["k"], state))
    nodes = ["inn", "sn", "sp", "a1", "a2", "b1", "b2", "xlt", "xlb", "pg", "ng", "out",
             "czp", "czn", "vbn", "n1", "vbp", "p1", "sen", "sep", "tla", "tll", "tlb", "tlr",
             "tcs", "tcm", "tcd", "tcg", "tcn"]

    def network_at(frequency, class_ab):
        """The signal path; for the class-AB loop INN is tied to OUT, the feeds' gates sit
        on tcg and tcd carries a copy of their load."""
        network = Network(nodes, 2 * math.pi * frequency * 1e6)
        for side, gate in (("1", "inn"), ("2", "0")):
            add_mos(network, elements["pair_n"], "a" + side, gate, "sn", "0")
            add_mos(network, elements["pair_p"], "b" + side, gate, "sp", "0")
            add_mos(network, elements["top"], "a" + side, "xlt", "0", "0")
            add_mos(network, elements["bottom"], "b" + side, "xlb", "0", "0")
        add_mos(network, elements["tail_n"], "sn", "0", "0", "0")
        add_mos(network, elements["tail_p"], "sp", "0", "0", "0")
        add_mos(network, elements["switch_n"], "0", "0", "sn", "0")
        add_mos(network, elements["switch_p"], "0", "0", "sp", "0")
        add_mos(network, elements["cascode"], "xlt", "0", "a1", "0")
        add_mos(network, elements["cascode"], "pg", "0", "a2", "0")
        for collector, emitter in (("xlb", "b1"), ("ng", "b2")):
            network.transconductance(collector, emitter, "0", emitter, gm_npn)
            network.admittance(emitter, "0", gm_npn / npn.beta)
            network.capacitor(emitter, "0", c_emitter)
            network.capacitor(collector, "0", c_collector)
        add_mos(network, elements["float_n"], "xlt", "0", "xlb", "0")
        add_mos(network, elements["float_p"], "xlb", "0", "xlt", "xlt")
        add_mos(network, elements["ab_p"], "ng", "vbp", "pg", "pg")
        add_mos(network, elements["ab_n"], "pg", "vbn", "ng", "0")
        add_mos(network, elements["out_p"], "out", "pg", "0", "0")
        add_mos(network, elements["out_n"], "out", "ng", "0", "0")
        add_class_ab_loop(network, elements, "tcg" if class_ab else "tcd")
        if class_ab:
            for name in ("feed_n", "copy"):
                network.capacitor("tcd", "0", elements[name]["cgs"] + elements[name]["cgd"]
                                  + elements[name]["cgb"])
            network.admittance("inn", "out", 1e3)
        else:
            network.admittance("tcg", "tcd", 1e3)
        for plate, gate in (("czp", "pg"), ("czn", "ng")):
            network.capacitor(plate, "out", cc)
            network.admittance(plate, gate, 1 / rz)
        network.admittance("out", "0", 1 / RL_OHM)
        network.capacitor("out", "0", CL_F)
        return network

    def main_loop(frequency):
        return -network_at(frequency, False).solve("inn")["out"]

    def class_ab_loop(frequency):
        return -network_at(frequency, True).solve("tcg")["tcd"]

    found = crossing(main_loop, f"the loop at {d.where}, {fraction:g} VDD")
    found.update({f"class_ab_{key}": value for key, value in
                  crossing(class_ab_loop, f"the class-AB loop at {d.where}, {fraction:g} VDD",
                           low=1e-3).items()})
    return found


def crossing(loop, what: str, low: float = 0.1) -> dict:
    """The unity crossing of a negative-feedback loop gain T(f), f in MHz from low to
    1 GHz: ugf (MHz), pm (180 deg less the phase at the crossing, lag or lead), turn (MHz,
    the -135 deg point), crossings, and the gain at the low end in dB."""
    decades = round(math.log10(1e3 / low))
    grid = [low * 10 ** (step / 40) for step in range(40 * decades + 1)]
    values = [loop(frequency) for frequency in grid]
    phases = np.degrees(np.unwrap(np.angle(values)))
    phases -= 360 * round(phases[0] / 360)
    above = [abs(value) > 1 for value in values]
    crossings = sum(1 for left, right in zip(above, above[1:]) if left != right)
    if not above[0] or all(above):
        raise ValueError(f"{what} does not cross unity between {low:g} MHz and 1 GHz")

    def refine(index, function):
        start, stop = math.log(grid[index]), math.log(grid[index + 1])
        for _ in range(30):
            middle = (start + stop) / 2
            if function(math.exp(middle)):
                start = middle
            else:
                stop = middle
        return math.exp((start + stop) / 2)

    first = above.index(False) - 1
    ugf = refine(first, lambda frequency: abs(loop(frequency)) > 1)
    offset = phases[first] - math.degrees(cmath.phase(values[first]))
    pm = 180 - abs(math.degrees(cmath.phase(loop(ugf))) + offset)
    past = [index for index, phase in enumerate(phases) if phase <= -135]
    turn = float("inf")
    if past and past[0] > 0:
        start = past[0] - 1
        shift = phases[start] - math.degrees(cmath.phase(values[start]))
        turn = refine(start, lambda frequency: math.degrees(
            cmath.phase(loop(frequency))) + shift > -135)
    return {"ugf": ugf, "pm": pm, "turn": turn, "crossings": crossings,
            "gain_db": 20 * math.log10(abs(values[0]))}


def loop_elements(s: Sizes, d: Devices, k: float, state: dict) -> dict:
    """The class-AB loop's devices in one state of the output stage."""
    half_tail, tail = s.loop_tail / 2, s.loop_tail * k
    mirror_n, mirror_p = s.sense_mirror_n, s.sense_mirror_p
    vdd, copy = d.vdd, state["copy"]
    return {
        "sense_n": mos_element(d, "n", state["i_sn"], s.finger_n, s.out_n[1], state["sen"]),
        "sense_diode": mos_element(d, "p", state["i_sn"], *mirror_p, vdd - state["sen"]),
        "sense_a": mos_element(d, "p", state["i_na"], *mirror_p, vdd - state["tla"]),
        "sense_b": mos_element(d, "p", state["i_nb"], *mirror_p, vdd - state["tlb"]),
        "sense_p1": mos_element(d, "p", state["i_p1"], s.finger_p, s.out_p[1], vdd - state["tll"]),
        "sense_p2": mos_element(d, "p", state["i_p2"], s.finger_p, s.out_p[1], vdd - state["sep"]),
        "sense_p3": mos_element(d, "p", state["i_p3"], s.finger_p, s.out_p[1], vdd - state["tlb"]),
        "sense_pd": mos_element(d, "n", state["i_p2"], *mirror_n, state["sep"]),
        "sense_pa": mos_element(d, "n", state["i_pa"], *mirror_n, state["tla"]),
        "ih": mos_element(d, "p", state["i_ih"], s.unit_p * s.ih, s.bias_l_p, vdd - state["tlr"]),
        "t1": mos_element(d, "n", max(state["i_na"] + state["i_p1"] - state["i_pa"], 0.02),
                          *s.translinear_low, state["tla"]),
        "t2": mos_element(d, "n", state["i_p1"], *s.translinear_high, state["tll"] - state["tla"],
                          state["tla"]),
        "t3": mos_element(d, "n", state["i_nb"] + state["i_p3"] + state["i_ih"],
                          *s.translinear_low, state["tlb"]),
        "t4": mos_element(d, "n", state["i_ih"], *s.translinear_high,
                          state["tlr"] - state["tlb"], state["tlb"]),
        "pair_l": mos_element(d, "n", tail / 2, *s.comparator, 0.3, state["tcs"]),
        "pair_r": mos_element(d, "n", tail / 2, *s.comparator, state["tcd"] - state["tcs"],
                              state["tcs"]),
        "tail": mos_element(d, "n", tail, s.unit_n * s.loop_tail, s.bias_l_n, state["tcs"]),
        "load_diode": mos_element(d, "p", tail / 2, *s.comparator_load, 0.3),
        "load": mos_element(d, "p", tail / 2, *s.comparator_load, vdd - state["tcd"]),
        "feed_n": mos_element(d, "p", state["feed_n"], s.unit_p * s.irep_n, s.bias_l_p,
                              vdd - state["vbn"]),
        "copy": mos_element(d, "p", copy, s.unit_p * half_tail, s.bias_l_p, 0.6),
        "copy_diode": mos_element(d, "n", copy, s.unit_n * half_tail, s.bias_l_n, 0.3),
        "feed_p": mos_element(d, "n", state["feed_p"], s.unit_n * s.irep_p, s.bias_l_n,
                              state["vbp"]),
        "replica_n2": mos_element(d, "n", state["feed_n"], s.ab_n[0] * s.irep_n / (s.i_float / 2),
                                  s.ab_n[1], 0.3, 0.3),
        "replica_n1": mos_element(d, "n", state["feed_n"], s.finger_n, s.out_n[1], 0.3),
        "replica_p2": mos_element(d, "p", state["feed_p"], s.ab_p[0] * s.irep_p / (s.i_float / 2),
                                  s.ab_p[1], 0.3),
        "replica_p1": mos_element(d, "p", state["feed_p"], s.finger_p, s.out_p[1], 0.3)}


def add_class_ab_loop(network: Network, elements: dict, feed_gate: str) -> None:
    """The minimum-current loop and the replica stacks, the feeds' gates on feed_gate."""
    e = elements
    add_mos(network, e["sense_n"], "sen", "ng", "0", "0")
    add_mos(network, e["sense_diode"], "sen", "sen", "0", "0")
    add_mos(network, e["sense_a"], "tla", "sen", "0", "0")
    add_mos(network, e["sense_b"], "tlb", "sen", "0", "0")
    add_mos(network, e["sense_p1"], "tll", "pg", "0", "0")
    add_mos(network, e["sense_p2"], "sep", "pg", "0", "0")
    add_mos(network, e["sense_p3"], "tlb", "pg", "0", "0")
    add_mos(network, e["sense_pd"], "sep", "sep", "0", "0")
    add_mos(network, e["sense_pa"], "tla", "sep", "0", "0")
    add_mos(network, e["ih"], "tlr", "0", "0", "0")
    add_mos(network, e["t1"], "tla", "tla", "0", "0")
    add_mos(network, e["t2"], "tll", "tll", "tla", "0")
    add_mos(network, e["t3"], "tlb", "tlb", "0", "0")
    add_mos(network, e["t4"], "tlr", "tlr", "tlb", "0")
    add_mos(network, e["pair_l"], "tcm", "tll", "tcs", "0")
    add_mos(network, e["pair_r"], "tcd", "tlr", "tcs", "0")
    add_mos(network, e["tail"], "tcs", "0", "0", "0")
    add_mos(network, e["load_diode"], "tcm", "tcm", "0", "0")
    add_mos(network, e["load"], "tcd", "tcm", "0", "0")
    add_mos(network, e["feed_n"], "vbn", feed_gate, "0", "0")
    add_mos(network, e["copy"], "tcn", feed_gate, "0", "0")
    add_mos(network, e["copy_diode"], "tcn", "tcn", "0", "0")
    add_mos(network, e["feed_p"], "vbp", "tcn", "0", "0")
    add_mos(network, e["replica_n2"], "vbn", "vbn", "n1", "0")
    add_mos(network, e["replica_n1"], "n1", "n1", "0", "0")
    add_mos(network, e["replica_p2"], "vbp", "vbp", "p1", "p1")
    add_mos(network, e["replica_p1"], "p1", "p1", "0", "0")


def sections(s: Sizes, folder=tables.FOLDER, corners=SPEC_CORNERS, supplies=SUPPLIES,
             vdd_steps: int = 64) -> Report:
    """Every requirement at every point, printed with its equation and numbers; corners,
    supplies and the 3x mirrors' VDD steps of 20 mV may be fewer while designing."""
    report = Report()
    say = report.say
    say("rr_opamp sizing: the figures of the tables at every corner of the table")
    points = [Devices(mos, hbt, vdd, folder) for mos, hbt in corners for vdd in supplies]
    figures = {point.where: corner_figures(s, point) for point in points}

    # Reference.
    say("\n== bias: I_ref from Vgs(MB1) = Vgs(MB2) + I_ref R, "
        f"R = {rppd_ohm(s.rbias) / 1000:.3f} kOhm (rppd hand figure), K = {s.bias_k}")
    for point in points:
        f = figures[point.where]
        say(f"  {point.where}: I_ref = {f['iref']:.2f} uA, I_b = {f['ib']:.2f} uA")

    # Headroom and switches.
    say("\n== headroom: both pairs conduct for Vcm in [Vgs,n + Vdsat,tail, VDD - Vsg,p - Vdsat,tail]")
    for point in points:
        f = figures[point.where]
        k = f["k"]
        mid = point.vdd / 2
        # Take the pairs' body effect at their sources, a Vgs below and above mid-supply.
        vgs_n = point.vgs("n", f["ib"] / 2, s.width_n, s.input_n[1], 0.6)
        vgs_n = point.vgs("n", f["ib"] / 2, s.width_n, s.input_n[1], 0.6, mid - vgs_n)
        vsg_p = point.vgs("p", f["ib"] / 2, s.width_p, s.input_p[1], 0.6)
        vsg_p = point.vgs("p", f["ib"] / 2, s.width_p, s.input_p[1], 0.6,
                          point.vdd - mid - vsg_p)
        sat_n = point.point("n", f["ib"], s.unit_n * s.ib, s.bias_l_n, 0.1).vdsat
        sat_p = point.point("p", f["ib"], s.unit_p * s.ib, s.bias_l_p, 0.1).vdsat
        low, high = vgs_n + sat_n, point.vdd - vsg_p - sat_p
        inside = min(mid - low, high - mid)
        say(f"  {point.where}: [{vgs_n:.3f} + {sat_n:.3f}, {point.vdd:g} - {vsg_p:.3f} - "
            f"{sat_p:.3f}] = [{low:.3f}, {high:.3f}] V, mid {mid:.3f} V, inside by {inside * 1000:.0f} mV")
        if point.vdd == min(SUPPLIES):
            report.hold(Check("mid-supply inside the window", point.where, inside * 1000,
                              INSIDE_V * 1000, "min", "mV"))
        vref_n, vref_p = references(s, point, k)
        source_n, switch_n = tail_share(point, "n", f["ib"], s.width_n, s.input_n[1],
                                        s.switch_n[0], s.switch_n[1], mid, vref_n)
        source_p, switch_p = tail_share(point, "p", f["ib"], s.width_p, s.input_p[1],
                                        s.switch_p[0], s.switch_p[1], mid, vref_p)
        share_n, share_p = switch_n / f["ib"], switch_p / f["ib"]
        clamp_n = vref_n - point.vgs("n", f["ib"], s.switch_n[0], s.switch_n[1], 0.6) - sat_n
        clamp_p = point.vdd - sat_p - point.vgs("p", f["ib"], s.switch_p[0], s.switch_p[1], 0.6) - vref_p
        say(f"    switches: Vref_n = {vref_n:.3f} V takes {100 * share_n:.2f} % of its tail at "
            f"mid, Vref_p = {vref_p:.3f} V takes {100 * share_p:.2f} %; tail clamps "
            f"(Vref_n - Vgs,sw - Vdsat; VDD - Vdsat - Vsg,sw - Vref_p) {clamp_n * 1000:+.0f} mV, "
            f"{clamp_p * 1000:+.0f} mV")
        for side, share in (("nmos", share_n), ("pmos", share_p)):
            report.hold(Check(f"{side} switch share at mid-supply", point.where, 100 * share,
                              100 * SWITCH_SHARE, "max", "%"))
        for side, clamp in (("nmos", clamp_n), ("pmos", clamp_p)):
            report.hold(Check(f"{side} tail stays saturated when its switch takes it",
                              point.where, clamp * 1000, 0.0, "min", "mV"))

    # gm equalisation and inversion level.
    say("\n== gm: one pair at 4 I_b (2 I_b a device) against both pairs at I_b, from the tables")
    spreads = []
    for point in points:
        f = figures[point.where]
        both = f["gm_n_mid"] + f["gm_p_mid"]
        ratio_low, ratio_high = f["gm_p_alone"] / both, f["gm_n_alone"] / both
        gm_id_n = f["gm_n_mid"] / (f["ib"] / 2)
        gm_id_p = f["gm_p_mid"] / (f["ib"] / 2)
        spreads.append(max(ratio_low, ratio_high, 1) / min(ratio_low, ratio_high, 1))
        say(f"  {point.where}: gm/Id {gm_id_n:.1f} (nmos), {gm_id_p:.1f} (pmos) at mid; gm at "
            f"0.05 V {f['gm_p_alone']:.1f} uS, mid {both:.1f} uS, 1.15 V {f['gm_n_alone']:.1f} uS; "
            f"ratios {ratio_low:.2f}, {ratio_high:.2f}")
    say(f"  GBW spread over common mode, largest over the corners: {max(spreads):.2f} "
        f"(the stretch row gbw_over_cm asks 1.15)")

    say("  inversion level: the pairs run in weak inversion (gm/Id near 30 /V) so that the "
        "window holds at ss and 1.14 V; there 4 I_b gives nearly 4 times a device's gm, so "
        "GBW near the rails is the figure above times the mid-supply GBW, and the output "
        "stage is sized for that peak (p2 >= 2.5 GBW_max below)")

    # The 3x mirrors' positive loop, with the interlock.
    say("\n== 3x mirrors: loop gain 9 a_n a_p at Vcm = VDD / 2 for VDD from 0 V to 1.26 V, "
        "the one-sided interlock in place (the nmos switch holds the pmos switch off), "
        "the references held until their enable npns conduct")
    for point in [p for p in points if p.vdd == min(SUPPLIES) and p.hbt != "bcs"]:
        f = figures[point.where]
        gains = []
        for step in range(0, vdd_steps):
            vdd = round(0.02 * step, 3)
            a_n, a_p, gain = interlock_gain(s, point, f["k"], vdd)
            gains.append((gain, vdd, a_n, a_p))
        gain, vdd, a_n, a_p = max(gains)
        name = point.mos
        say(f"  {name}: largest 9 a_n a_p = {gain:.3g} at VDD = {vdd:g} V (a_n = {a_n:.3f}, "
            f"a_p = {a_p:.3f})")
        report.hold(Check("3x-mirror loop gain with the interlock", f"{name}, 0 to 1.26 V",
                          gain, 1.0, "max"))

    # The switches' hand-over while VDD ramps.
    say("\n== switch hold: each switch reference is fed through an npn on the folding base, "
        "so it starts at VDD = Vbe(npn, I_sw / 2) + the knee of the sink under it; the pair "
        "that carries the tail at each rail starts at (Vgs + the tail's knee) / 0.9, and no "
        "earlier than the folding stage, whose floating nmos needs the two Vgs of its gate "
        f"stack; the references must start {HOLD_V * 1000:.0f} mV or more above all three")
    for point in [p for p in points if p.vdd == min(SUPPLIES)]:
        f = figures[point.where]
        hold = hold_supplies(s, point, f["k"])
        start = max(hold["pmos pair"], hold["nmos pair"], hold["fold"])
        name = point.where.split(",")[0]
        say(f"  {name}: references at {hold['vbe']:.3f} + {hold['knee']:.3f} = "
            f"{hold['references']:.3f} V; pmos pair at 0.1 VDD from {hold['pmos pair']:.3f} V, "
            f"nmos pair at 0.9 VDD from {hold['nmos pair']:.3f} V, folding stage from "
            f"{hold['fold']:.3f} V; margin {(hold['references'] - start) * 1000:+.0f} mV")
        report.hold(Check("switch references start after the rail pairs", name,
                          (hold["references"] - start) * 1000, HOLD_V * 1000, "min", "mV"))
    for point in points:
        f = figures[point.where]
        emitter = enable_emitter(s, point, f["k"])
        sink = point.point("n", s.iswitch_ref * f["k"], s.unit_n * s.iswitch_ref, s.bias_l_n, 0.1)
        say(f"  {point.where}: enable sinks at Vds {emitter:.3f} V, Vdsat {sink.vdsat:.3f} V")
        report.hold(Check("enable sinks saturated under their npns", point.where,
                          (emitter - sink.vdsat) * 1000, 0.0, "min", "mV"))

    # Compensation.
    cc = miller_f(s)
    say(f"\n== compensation: Cc = 2 x {miller_ff(s):.0f} fF (cmim hand figure), Rz = "
        f"{rppd_ohm(s.rzero) / 1000:.2f} kOhm; GBW = gm_in / (2 pi Cc); "
        f"p2 = gm_out / (2 pi (CL + C1 + C1 CL / Cc)); the loop at the loop bench's "
        f"common modes with each pair's signal share, A2, the fold poles and Rz, and by "
        f"nodal analysis of the signal path, which the UGF and phase margin requirements read")
    gbws, p2s = [], []
    for point in points:
        f = figures[point.where]
        gbw = {label: f[key] * 1e-6 / (2 * math.pi * cc) / 1e6 for label, key in
               (("0.05 V", "gm_p_alone"), ("1.15 V", "gm_n_alone"))}
        gbw["mid"] = (f["gm_n_mid"] + f["gm_p_mid"]) * 1e-6 / (2 * math.pi * cc) / 1e6
        iq_n, iq_p = f["out_n_quiescent"], f["out_p_quiescent"]
        pn = point.point("n", iq_n, s.out_n[0], s.out_n[1], 0.6)
        pp = point.point("p", iq_p, s.out_p[0], s.out_p[1], 0.6)
        gm_out, c1 = f["gm_out"], f["c1"]
        p2 = output_pole_mhz(gm_out, c1, cc)
        zero = {}
        for kind, point_out, current in (("n", pn, iq_n), ("p", pp, iq_p)):
            gm = point_out.gm_id * current * 1e-6
            zero[kind] = (gm / (2 * math.pi * cc / 2) / 1e6, rppd_ohm(s.rzero) * gm)
        top = max(gbw.values())
        pm = 90 - math.degrees(math.atan(top / p2))
        gbws += list(gbw.values())
        p2s.append(p2)
        say(f"  {point.where}: GBW {gbw['0.05 V']:.1f} / {gbw['mid']:.1f} / {gbw['1.15 V']:.1f} MHz "
            f"(0.05 V / mid / 1.15 V), gm_out {gm_out * 1e3:.2f} mS, C1 {c1 * 1e15:.0f} fF, "
            f"p2 {p2:.1f} MHz, p2 / GBW_max {p2 / top:.2f}, PM estimate {pm:.0f} deg; "
            f"RHP zeros gm / (2 pi Cc) {zero['n'][0]:.0f} and {zero['p'][0]:.0f} MHz, "
            f"moved to the left half plane by Rz gm = {zero['n'][1]:.1f} and {zero['p'][1]:.1f} (> 1)")
        report.hold(Check("GBW at mid-supply", point.where, gbw["mid"], GBW_LEAST_MHZ, "min", "MHz"))
        report.hold(Check("p2 over the largest GBW", point.where, p2 / top, P2_OVER_GBW, "min"))
        for kind in ("n", "p"):
            report.hold(Check(f"Rz gm_out,{kind} (zero in the left half plane)", point.where,
                              zero[kind][1], 1.0, "min"))
        loops = {label: loop_estimate(s, point, f, fraction) for label, fraction in LOOP_COMMON_MODES}
        for label, loop in loops.items():
            say(f"    loop at {label}: signal share {loop['share_top']:.2f} (top) and "
                f"{loop['share_bottom']:.2f} (bottom), A2 {loop['gain_2']:.1f}, GBW "
                f"{loop['gbw']:.1f} MHz; poles {loop['pole_top']:.0f} / {loop['pole_bottom']:.0f} "
                f"MHz (fold nodes), {loop['mirror_top']:.0f} / {loop['mirror_bottom']:.0f} MHz "
                f"(fold mirrors), p2 {loop['p2']:.1f} MHz, zero {loop['zero']:.1f} MHz; from "
                f"these poles UGF {loop['ugf_poles']:.2f} MHz, PM {loop['pm_poles']:.1f} deg; "
                f"nodal UGF {loop['ugf']:.2f} MHz, PM {loop['pm']:.1f} deg, -135 deg at "
                f"{loop['turn']:.1f} MHz")
            where = f"{point.where}, {label}"
            report.hold(Check("loop UGF estimate", where, loop["ugf"], UGF_LEAST_MHZ, "min", "MHz"))
            say(f"    class-AB loop at {label}: {loop['class_ab_gain_db']:.1f} dB, UGF "
                f"{loop['class_ab_ugf']:.2f} MHz, PM {loop['class_ab_pm']:.1f} deg")
            report.hold(Check("class-AB loop gain", where, loop["class_ab_gain_db"],
                              CLASS_AB_GAIN_DB, "min", "dB"))
            report.hold(Check("class-AB loop phase margin", where, loop["class_ab_pm"],
                              CLASS_AB_PM_DEG, "min", "deg"))
            report.hold(Check("loop phase margin estimate", where, loop["pm"], PM_LEAST_DEG, "min",
                              "deg"))
    say(f"  GBW window [{GBW_LEAST_MHZ}, p2_min / {P2_OVER_GBW}] = [{GBW_LEAST_MHZ}, "
        f"{min(p2s) / P2_OVER_GBW:.1f}] MHz; GBW spans {min(gbws):.1f} to {max(gbws):.1f} MHz")

    # Class-AB loop and output.
    say(f"\n== class AB: the minimum-current loop holds Vgs(In') + Vgs(Ip') = Vgs(In' + Ip' + "
        f"Ih) + Vgs(Ih), In' and Ip' the output currents over {s.sense:g}; in weak inversion "
        f"In' Ip' = Ih (In' + Ip' + Ih), so Iq = {s.sense:g} (1 + sqrt 2) Ih and each device "
        f"keeps at least {s.sense:g} Ih; the pair's control current I_c sets both replica "
        f"feeds, found where the floating pair carries I_F")
    for point in points:
        f = figures[point.where]
        states = crest_states(s, point, f)
        quiescent = states["quiescent"]
        ih = quiescent["i_ih"]
        hand = s.sense * (1 + math.sqrt(2)) * ih
        say(f"  {point.where}: I_F = {f['i_float']:.2f} uA, Ih = {ih:.3f} uA; Iq "
            f"{quiescent['i_n']:.1f} / {quiescent['i_p']:.1f} uA (weak-inversion law "
            f"{hand:.1f} uA); least pmos {states['crest 0.17 V']['i_p']:.1f} uA at OUT 0.17 V, "
            f"least nmos {states['crest 0.97 V']['i_n']:.1f} uA at OUT 0.97 V "
            f"(law {s.sense * ih:.1f} uA)")
        report.hold(Check("floating current (least branch current)", point.where,
                          f["i_float"], 1.5, "min", "uA"))
        for label, state in states.items():
            say(f"    {label}: tcd {state['tcd']:.3f} V, feeds {state['feed_n']:.2f} / "
                f"{state['feed_p']:.2f} uA, vbn {state['vbn']:.3f} V, vbp {state['vbp']:.3f} V, "
                f"class-AB {state['ab_n']:.2f} / {state['ab_p']:.2f} uA")
            report.hold(Check(f"class-AB loop balanced inside the feeds' range ({label})",
                              point.where, 1.0 if state["found"] else 0.0, 1.0, "min"))

    # Folding sources.
    say("\n== folding: the top sources and bottom sinks mirror the left branch, so each carries "
        "I_F + its pair device's current: I_F + 2 I_b once the 3x mirror has steered the tail")
    for point in [p for p in points if p.vdd == min(SUPPLIES)]:
        f = figures[point.where]
        say(f"  {point.where.split(',')[0]}: {f['i_float']:.2f} + 2 x {f['ib']:.2f} = "
            f"{f['i_float'] + 2 * f['ib']:.2f} uA >= 2 I_b + I_min = {2 * f['ib'] + 1.5:.2f} uA")

    # Folding npn: collector resistance and the NMOS-gate node's window.
    say("\n== folding npn: 1 / (2 gout) at the largest Vbc it sees against 50 x the summing "
        "node's need, and the NMOS-gate node's window [V_B - Vbc,max, V_PG - Vdsat,AB]")
    for point in points:
        f = figures[point.where]
        k = f["k"]
        vb = npn_base(s, point, k)
        per_device = f["i_float"] / (2 * s.npn_units)
        emitter = vb - point.npn.at(s.npn_nx, 0.0, per_device).vbe
        sink = point.point("n", f["i_float"] + f["ib"] / 2, s.bottom_w, s.bottom[1], 0.1)
        need = collector_need(s, f)
        rows = point.collector.rows(s.npn_nx, 5.0)
        allowed = [row[2] for row in rows if 2 * s.npn_units * row[5] * 1e-9 * NPN_FACTOR * need <= 1]
        vbc_limit = max(allowed) if allowed else 0.0
        low_edge = vb - vbc_limit
        states = crest_states(s, point, f)
        say(f"  {point.where}: V_B = {vb:.3f} V, sink Vds = {emitter:.3f} V (Vdsat {sink.vdsat:.3f} V); "
            f"need {need / 1e6:.2f} MOhm, Vbc up to {vbc_limit:.2f} V keeps 1 / (2 gout) >= "
            f"{NPN_FACTOR} x need")
        report.hold(Check("bottom sinks saturated under the npn", point.where,
                          (emitter - sink.vdsat) * 1000, 0.0, "min", "mV"))
        widths = []
        for label, state in states.items():
            ng, pg = state["ng"], state["pg"]
            vdsat_ab = point.point("n", max(state["ab_n"], 0.002 * s.ab_n[0]), *s.ab_n, 0.3).vdsat
            vbc = vb - ng
            g = point.collector.largest_conductance(s.npn_nx, 5.0, max(vbc, 0.0))[1]
            resistance = 1 / (2 * s.npn_units * g * 1e-9)
            cbc = point.collector.at(s.npn_nx, 5.0, min(max(vbc, 0.0), rows[-1][2])).cbc
            high_edge = pg - vdsat_ab
            widths.append(high_edge - low_edge)
            say(f"    {label}: NG = {ng:.3f} V in [{low_edge:.3f}, {high_edge:.3f}] V; Vbc = "
                f"{vbc:.3f} V, 1 / (2 gout) = {resistance / 1e6:.0f} MOhm = "
                f"{resistance / need:.0f} x need, Cbc {cbc:.2f} fF a device")
            report.hold(Check(f"npn collector resistance over need ({label})", point.where,
                              resistance / need, NPN_FACTOR, "min"))
            report.hold(Check(f"NMOS-gate node above the npn's Vbc bound ({label})", point.where,
                              (ng - low_edge) * 1000, 0.0, "min", "mV"))
            report.hold(Check(f"NMOS-gate node under the class-AB element's bound ({label})",
                              point.where, (high_edge - ng) * 1000, 0.0, "min", "mV"))
        if point.mos == "ss" and point.vdd == min(SUPPLIES):
            report.hold(Check("NMOS-gate node's window width", point.where, min(widths) * 1000,
                              NG_WINDOW_V * 1000, "min", "mV"))

    # Class-AB headroom.
    say("\n== class-AB headroom: the voltage across every source, replica feed, sense device "
        "and mirror of the loop and across the floating pair, against the model's saturation "
        "voltage (vdss at the device's current) plus 50 mV, at quiescent and both crests")
    for point in points:
        f = figures[point.where]
        for label, state in crest_states(s, point, f).items():
            for name, (across, vdsat) in loop_headroom(s, point, f["k"], state).items():
                say(f"  {point.where}, {label}: {name}: {across:.3f} V across, Vdsat {vdsat:.3f} V")
                report.hold(Check(f"headroom of {name} ({label})", point.where,
                                  (across - vdsat) * 1000, HEADROOM_V * 1000, "min", "mV"))

    # Current budget.
    say("\n== budget: every branch at mid-supply, counted from VDD")
    for point in points:
        f = figures[point.where]
        k = f["k"]
        branches = {
            "bias core": 2 * s.iref * k, "pmos tail": s.ib * k,
            "switch references": 3 * s.iswitch_ref * k, "npn base bias": s.ibase * k,
            "cascode bias": s.icascode * k, "floating stacks": 2 * s.ifloat_ref * k,
            "class-AB loop": loop_supply(s, f["k"], f["states"][round(point.vdd / 2, 6)]),
            "top sources": 2 * f["i_float"] + s.ib * k,
            "start-up pull-up": startup_pull(s, point),
            "output": (f["out_n_quiescent"] + f["out_p_quiescent"]) / 2}
        total = sum(branches.values())
        say(f"  {point.where}: " + " + ".join(f"{v:.1f} ({name})" for name, v in branches.items())
            + f" = {total:.1f} uA")
        report.hold(Check("supply current with 15 % margin", point.where, total * BUDGET_MARGIN,
                          SUPPLY_MOST_UA, "max", "uA"))

    # Offset.
    say("\n== offset: sigma^2 = sum (gm_i / gm_in)^2 (A_VT^2 / (W L)), two devices a matched pair")
    avt = {"n": kit_mismatch("nmos")[0] * 1000, "p": kit_mismatch("pmos")[0] * 1000}
    say(f"  A_VT {avt['n']:.2f} mV um (nmos), {avt['p']:.2f} mV um (pmos), the kit's mismatch library")
    for point in points:
        for label, terms in offset_terms(s, point, figures[point.where]).items():
            sigma = math.sqrt(2 * sum(terms.values()))
            say(f"  {point.where}, {label}: 3 sigma = 3 sqrt(2 (" + " + ".join(
                f"{v:.3f}" for v in terms.values()) + f")) = {3 * sigma:.2f} mV")
            report.hold(Check(f"offset 3 sigma ({label})", point.where, 3 * sigma,
                              OFFSET_3SIGMA_MV, "max", "mV"))
    return report


def offset_terms(s: Sizes, d: Devices, f: dict) -> dict:
    """Each device's share of the input offset variance, (gm_i / gm_in)^2 A_VT^2 / (W L)
    in mV^2, for one device of each matched pair (the pair doubles it), at mid-supply and
    with one pair alone near each rail (labels mid, 0.05 V, 1.15 V)."""
    avt = {"n": kit_mismatch("nmos")[0] * 1000, "p": kit_mismatch("pmos")[0] * 1000}
    sink = f["i_float"] + f["ib"] / 2
    gm_top = d.point("p", sink, s.top_w, s.top[1]).gm_id * sink
    gm_bottom = d.point("n", sink, s.bottom_w, s.bottom[1]).gm_id * sink
    found = {}
    for label, gm_n, gm_p in (("mid", f["gm_n_mid"], f["gm_p_mid"]),
                              ("0.05 V", 0.0, f["gm_p_alone"]),
                              ("1.15 V", f["gm_n_alone"], 0.0)):
        gm_in = gm_n + gm_p
        found[label] = {
            "nmos pair": (gm_n / gm_in) ** 2 * avt["n"] ** 2 / (s.width_n * s.input_n[1]),
            "pmos pair": (gm_p / gm_in) ** 2 * avt["p"] ** 2 / (s.width_p * s.input_p[1]),
            "top sources": (gm_top / gm_in) ** 2 * avt["p"] ** 2 / (s.top_w * s.top[1]),
            "bottom sinks": (gm_bottom / gm_in) ** 2 * avt["n"] ** 2 / (s.bottom_w * s.bottom[1])}
    return found


def summary(report: Report) -> None:
    """Each requirement once, at its worst point."""
    report.say("\n== requirements at their worst points")
    names = list(dict.fromkeys(check.name for check in report.checks))
    for name in names:
        report.say("  " + worst([c for c in report.checks if c.name == name]).line())


def write(s: Sizes, folder: Path) -> None:
    """sizes.toml and rr_opamp.sch, both generated."""
    variants, parts = circuit.build(s)
    symbols = {}
    lines = ["# Sized primitive variants of rr_opamp.",
             "# Generated by blocks/rr_opamp/sizing.py (make sizing); do not edit.", ""]
    for item in variants:
        kind = cells.get(item.cell)
        params = kind.from_dict(dict(item.params))
        symbols[f"{item.name}.sym"] = xschem.symbol(item.name, kind.ports(params))
        lines += signoff_config.table("case", {"name": item.name, "cell": item.cell,
                                               "params": item.params})
    for part in parts:
        if part.symbol.startswith("sg13g2_pr/") and part.symbol not in symbols:
            symbols[part.symbol] = schematic.kit_symbol(part.symbol)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.toml").write_text("\n".join(lines))
    (folder / "rr_opamp.sch").write_text(schematic.write(
        parts, symbols, "rr_opamp: generated by blocks/rr_opamp/sizing.py (make sizing); do not edit."))
    print(f"sizing: {len(variants)} sized variants in {folder / 'sizes.toml'}, "
          f"{len(parts)} parts in {folder / 'rr_opamp.sch'}", flush=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocks.rr_opamp.sizing",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("blocks/rr_opamp"))
    parser.add_argument("--tables", type=Path, default=tables.FOLDER)
    args = parser.parse_args(argv)
    sizes = Sizes()
    try:
        report = sections(sizes, args.tables)
    except (tables.TableError, tables.RangeError, ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    summary(report)
    write(sizes, args.out)
    failed = report.failed
    for check in failed:
        print(check.line(), file=sys.stderr)
    print(f"sizing: {len(report.checks) - len(failed)} of {len(report.checks)} checks passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
