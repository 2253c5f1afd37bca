"""The op-amp's parts and nets."""

from __future__ import annotations

import math
from dataclasses import dataclass

from blocks.rr_opamp.schematic import Part

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NPN = "sg13g2_pr/npn13G2.sym"
PREFIX = "rr_opamp"
# Nets the layout labels in the top cell: the ports, and every inner net that a bench run
# on the extracted block probes (none yet), so that a layout fault's copy keeps them.
TOP_LABELS = ("VDD", "VSS", "INP", "INN", "OUT")
# Fingers of a kit device are at most this wide, um.
FINGER_UM = 5.0


@dataclass(frozen=True)
class Variant:
    """A sized primitive: its case name, cell and parameters."""
    name: str
    cell: str
    params: dict


def fingers(w: float, finger: float = FINGER_UM) -> int:
    return max(1, math.ceil(round(w / finger, 9)))


def um(value: float) -> str:
    return f"{round(value, 3):g}u"


def mos(symbol: str, name: str, d: str, g: str, s: str, b: str, w: float, l: float,
        finger: float = FINGER_UM) -> Part:
    """A kit MOS device of total width w in fingers of at most `finger` um."""
    model = "sg13_lv_nmos" if symbol == NMOS else "sg13_lv_pmos"
    return Part(name, symbol, {"D": d, "G": g, "S": s, "B": b},
                {"w": um(w), "l": um(l), "ng": fingers(w, finger), "m": 1, "model": model,
                 "spiceprefix": "X"})


def nmos(*args, **kwargs) -> Part:
    return mos(NMOS, *args, **kwargs)


def pmos(*args, **kwargs) -> Part:
    return mos(PMOS, *args, **kwargs)


def npn(name: str, c: str, b: str, e: str, nx: int) -> Part:
    return Part(name, NPN, {"C": c, "B": b, "E": e, "S": "VSS"},
                {"model": "npn13G2", "spiceprefix": "X", "Nx": nx})


def variant(key: str, cell: str, **params) -> Variant:
    return Variant(f"{PREFIX}_{key}", cell, params)


def primitive(name: str, item: Variant, pins: dict) -> Part:
    return Part(name, f"{item.name}.sym", pins)


def build(s) -> tuple:
    """(variants, parts) of the op-amp for the sizes s (blocks.rr_opamp.sizing.Sizes)."""
    variants, parts = {}, []

    def use(key, cell, **params):
        item = variant(key, cell, **params)
        variants[item.name] = item
        return item

    un, up = s.unit_n, s.unit_p
    lb, lbp = s.bias_l_n, s.bias_l_p

    # Bias core: a beta multiplier with an rppd string, its start-up and its mirrors.
    rb = use("rbias", "rppd_string", w=s.rbias[0], l=s.rbias[1], n=s.rbias[2],
             current=round(s.iref, 3))
    parts += [nmos("MB1", "nb", "nb", "VSS", "VSS", s.bias_w_n, lb),
              nmos("MB2", "pb", "nb", "rs", "VSS", s.bias_w_n * s.bias_k, lb),
              pmos("MB3", "pb", "pb", "VDD", "VDD", s.bias_w_p, lbp),
              pmos("MB4", "nb", "pb", "VDD", "VDD", s.bias_w_p, lbp),
              primitive("XRB", rb, {"A": "rs", "B": "VSS", "VSS": "VSS"}),
              pmos("MSU2", "su", "VSS", "VDD", "VDD", *s.startup_pull),
              nmos("MSU3", "su", "nb", "VSS", "VSS", *s.startup_sense),
              nmos("MSU1", "pb", "su", "nb", "VSS", *s.startup_kick)]

    # Tails and input pairs: a1, a2 fold at the top, b1, b2 at the bottom.
    pin_n = use("input_n", "pair_centroid", type="nmos", w=s.input_n[0], l=s.input_n[1],
                units=s.input_n[2], current=round(s.ib / 2, 3))
    pin_p = use("input_p", "pair_centroid", type="pmos", w=s.input_p[0], l=s.input_p[1],
                units=s.input_p[2], current=round(s.ib / 2, 3))
    parts += [nmos("MNT", "sn", "nb", "VSS", "VSS", un * s.ib, lb),
              pmos("MPT", "sp", "pb", "VDD", "VDD", up * s.ib, lbp),
              primitive("XPIN", pin_n, {"GA": "INN", "GB": "INP", "DA": "a1", "DB": "a2",
                                        "S": "sn", "VSS": "VSS"}),
              primitive("XPIP", pin_p, {"GA": "INN", "GB": "INP", "DA": "b1", "DB": "b2",
                                        "S": "sp", "VDD": "VDD", "VSS": "VSS"})]

    # Current switches, their references, the 3x mirrors and the interlock. The
    # interlock is one-sided: the nmos switch, once it conducts, holds the pmos switch
    # off. Two-sided, it makes a latch whose state flips while VDD ramps.
    rsn = use("rswitch_n", "rppd_string", w=s.rswitch_n[0], l=s.rswitch_n[1],
              n=s.rswitch_n[2], current=round(s.iswitch_ref, 3))
    rsp = use("rswitch_p", "rppd_string", w=s.rswitch_p[0], l=s.rswitch_p[1],
              n=s.rswitch_p[2], current=round(s.iswitch_ref, 3))
    m3n = use("mirror3_n", "mirror_simple", type="nmos", w=s.mirror3_n[0], l=s.mirror3_n[1],
              units=2, ratio=3, current=round(s.ib, 3))
    m3p = use("mirror3_p", "mirror_simple", type="pmos", w=s.mirror3_p[0], l=s.mirror3_p[1],
              units=2, ratio=3, current=round(s.ib, 3))
    # Feed both switch references through an npn on the folding base vb, so that
    # neither switch can take its tail before the folding stage can carry its pair's.
    parts += [nmos("MEN", "enable_e", "nb", "VSS", "VSS", un * s.iswitch_ref, lb),
              npn("QE", "enable", "vb", "enable_e", s.enable_nx),
              pmos("MEP", "enable", "enable", "VDD", "VDD", up * s.iswitch_ref, lbp),
              pmos("MRNS", "vrefn", "enable", "VDD", "VDD", up * s.iswitch_ref, lbp),
              nmos("MRND", "vrefn", "vrefn", "rn", "VSS", s.switch_n[0] * s.iswitch_ref / s.ib,
                   s.switch_n[1]),
              primitive("XRSN", rsn, {"A": "rn", "B": "VSS", "VSS": "VSS"}),
              nmos("MRPS", "vrefp_e", "nb", "VSS", "VSS", un * s.iswitch_ref, lb),
              npn("QRP", "vrefp", "vb", "vrefp_e", s.enable_nx),
              pmos("MRPD", "vrefp", "vrefp", "rp", "VDD", s.switch_p[0] * s.iswitch_ref / s.ib,
                   s.switch_p[1]),
              primitive("XRSP", rsp, {"A": "VDD", "B": "rp", "VSS": "VSS"}),
              nmos("MSWN", "dswn", "vrefn", "sn", "VSS", *s.switch_n),
              pmos("MSWP", "dswp", "vrefp", "sp", "VDD", *s.switch_p),
              primitive("XM3P", m3p, {"IN": "dswn", "OUT": "sp", "VDD": "VDD", "VSS": "VSS"}),
              primitive("XM3N", m3n, {"IN": "dswp", "OUT": "sn", "VSS": "VSS"}),
              pmos("MILP", "vrefp", "dswn", "VDD", "VDD", s.interlock_p, s.mirror3_p[1])]

    # Summing: top mirror sources, pmos cascodes, npn cascodes, bottom mirror sinks.
    top = use("fold_top", "pair_centroid", type="pmos", w=s.top[0], l=s.top[1], units=s.top[2],
              current=round(s.i_branch_max, 3))
    bottom = use("fold_bottom", "pair_centroid", type="nmos", w=s.bottom[0], l=s.bottom[1],
                 units=s.bottom[2], current=round(s.i_branch_max, 3))
    cascode = use("fold_npn", "npn_pair", nx=s.npn_nx, units=s.npn_units, form="shared_base",
                  current=round(s.i_branch_max, 3))
    parts += [primitive("XTOP", top, {"GA": "xlt", "GB": "xlt", "DA": "a1", "DB": "a2",
                                      "S": "VDD", "VDD": "VDD", "VSS": "VSS"}),
              pmos("MC1", "xlt", "vbc", "a1", "VDD", *s.cascode),
              pmos("MC2", "pg", "vbc", "a2", "VDD", *s.cascode),
              primitive("XQF", cascode, {"CA": "xlb", "CB": "ng", "EA": "b1", "EB": "b2",
                                         "B": "vb", "VSS": "VSS"}),
              primitive("XBOT", bottom, {"GA": "xlb", "GB": "xlb", "DA": "b1", "DB": "b2",
                                         "S": "VSS", "VSS": "VSS"})]

    # Bias of the npn bases (Vbe + I R) and of the pmos cascodes (VDD - Vsg - I R).
    rvb = use("rbase", "rppd_string", w=s.rbase[0], l=s.rbase[1], n=s.rbase[2],
              current=round(s.ibase, 3))
    rcb = use("rcascode", "rppd_string", w=s.rcascode[0], l=s.rcascode[1], n=s.rcascode[2],
              current=round(s.icascode, 3))
    parts += [pmos("MVBS", "vb", "pb", "VDD", "VDD", up * s.ibase, lbp),
              npn("QB", "vb", "vb", "ve", s.base_nx),
              primitive("XRVB", rvb, {"A": "ve", "B": "VSS", "VSS": "VSS"}),
              nmos("MCBS", "vbc", "nb", "VSS", "VSS", un * s.icascode, lb),
              pmos("MCBD", "vbc", "vbc", "vc", "VDD", s.cascode[0] * s.icascode / s.i_sink,
                   s.cascode[1]),
              primitive("XRCB", rcb, {"A": "VDD", "B": "vc", "VSS": "VSS"})]

    # Floating source: a pmos and an nmos at half the branch current each, each biased
    # by a replica of its own stack.
    half = s.i_float / 2
    parts += [nmos("MFN", "xlt", "vbf", "xlb", "VSS", *s.float_n),
              pmos("MFS", "vbf", "pb", "VDD", "VDD", up * s.ifloat_ref, lbp),
              nmos("MFNR", "vbf", "vbf", "f1", "VSS", s.float_n[0] * s.ifloat_ref / half,
                   s.float_n[1]),
              nmos("MSR", "f1", "f1", "VSS", "VSS",
                   s.bottom_w * s.ifloat_ref / s.i_sink, s.bottom[1]),
              pmos("MFP", "xlb", "vbfp", "xlt", "xlt", *s.float_p),
              nmos("MFPS", "vbfp", "nb", "VSS", "VSS", un * s.ifloat_ref, lb),
              pmos("MFPR", "vbfp", "vbfp", "f2", "f2", s.float_p[0] * s.ifloat_ref / half,
                   s.float_p[1]),
              pmos("MTR", "f2", "f2", "VDD", "VDD", s.top_w * s.ifloat_ref / s.i_sink,
                   s.top[1])]

    # Class-AB pair and its replica stacks: each output device's replica is one of its
    # fingers, each class-AB device's at the same current density.
    wf, fn, fp = s.out_finger, s.finger_n, s.finger_p
    parts += [pmos("MABP", "ng", "vbp", "pg", "pg", *s.ab_p, finger=wf),
              nmos("MABN", "pg", "vbn", "ng", "VSS", *s.ab_n, finger=wf),
              nmos("MNR2", "vbn", "vbn", "n1", "VSS", s.ab_n[0] * s.irep_n / half, s.ab_n[1],
                   finger=wf),
              nmos("MNR1", "n1", "n1", "VSS", "VSS", fn, s.out_n[1], finger=fn),
              pmos("MPR2", "vbp", "vbp", "p1", "p1", s.ab_p[0] * s.irep_p / half, s.ab_p[1],
                   finger=wf),
              pmos("MPR1", "p1", "p1", "VDD", "VDD", fp, s.out_p[1], finger=fp)]

    # Minimum-current loop: sense both output currents by one of their fingers, hold
    # Vgs(In') + Vgs(Ip') against Vgs(In' + Ip' + Ih) + Vgs(Ih) in two stacks, and let a
    # pair with a mirror load drive both replica feeds from its output node tcd, so the
    # loop's gain and not the replicas sets the quiescent current. Without Ih the loop drives
    # In' Ip' to 0, a class B. Only MT1 with MT3 and MT2 with MT4 need to match, so the
    # lower pair is long, for the headroom of MSPA under it.
    ctl = s.loop_tail / 2
    parts += [nmos("MSN", "sen", "ng", "VSS", "VSS", fn, s.out_n[1]),
              pmos("MSND", "sen", "sen", "VDD", "VDD", *s.sense_mirror_p),
              pmos("MSNA", "tla", "sen", "VDD", "VDD", *s.sense_mirror_p),
              pmos("MSNB", "tlb", "sen", "VDD", "VDD", *s.sense_mirror_p),
              pmos("MSP1", "tll", "pg", "VDD", "VDD", fp, s.out_p[1]),
              pmos("MSP2", "sep", "pg", "VDD", "VDD", fp, s.out_p[1]),
              nmos("MSPD", "sep", "sep", "VSS", "VSS", *s.sense_mirror_n),
              nmos("MSPA", "tla", "sep", "VSS", "VSS", *s.sense_mirror_n),
              pmos("MSP3", "tlb", "pg", "VDD", "VDD", fp, s.out_p[1]),
              pmos("MIH", "tlr", "pb", "VDD", "VDD", up * s.ih, lbp),
              nmos("MT1", "tla", "tla", "VSS", "VSS", *s.translinear_low),
              nmos("MT2", "tll", "tll", "tla", "VSS", *s.translinear_high),
              nmos("MT3", "tlb", "tlb", "VSS", "VSS", *s.translinear_low),
              nmos("MT4", "tlr", "tlr", "tlb", "VSS", *s.translinear_high),
              nmos("MCL", "tcm", "tll", "tcs", "VSS", *s.comparator),
              nmos("MCR", "tcd", "tlr", "tcs", "VSS", *s.comparator),
              nmos("MCT", "tcs", "nb", "VSS", "VSS", un * s.loop_tail, lb),
              pmos("MCM", "tcm", "tcm", "VDD", "VDD", *s.comparator_load),
              pmos("MCD", "tcd", "tcm", "VDD", "VDD", *s.comparator_load),
              pmos("MVNS", "vbn", "tcd", "VDD", "VDD", up * s.irep_n, lbp),
              pmos("MCX", "tcn", "tcd", "VDD", "VDD", up * ctl, lbp),
              nmos("MCND", "tcn", "tcn", "VSS", "VSS", un * ctl, lb),
              nmos("MVPS", "vbp", "tcn", "VSS", "VSS", un * s.irep_p, lb)]

    # Output devices and the Miller paths: an rppd string in series with a cmim array
    # from OUT to each output gate, the array's bottom plate on OUT.
    miller = use("miller", "cmim_array", w=s.miller[0], l=s.miller[1], groups=[s.miller[2]],
                 dummies=True)
    zero = use("rzero", "rppd_string", w=s.rzero[0], l=s.rzero[1], n=s.rzero[2],
               current=10.0)
    parts += [pmos("MPO", "OUT", "pg", "VDD", "VDD", *s.out_p, finger=fp),
              nmos("MNO", "OUT", "ng", "VSS", "VSS", *s.out_n, finger=fn)]
    for tag, gate in (("P", "pg"), ("N", "ng")):
        parts += [primitive(f"XCC{tag}", miller, {"C1": f"cz{tag.lower()}", "B": "OUT"}),
                  primitive(f"XRZ{tag}", zero, {"A": f"cz{tag.lower()}", "B": gate,
                                                "VSS": "VSS"})]
    return list(variants.values()), parts
