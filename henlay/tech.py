"""SG13G2 layers, grid and the design rules the drawers use.

Every number carries the rule name of the kit's DRC rule table (SG13G2 layout rules,
sections 5.1 to 5.19) so that a drawer's choice can be traced to its rule. All lengths
are in um; the layout database unit is 1 nm and every drawn edge sits on the 5 nm grid.
"""

from __future__ import annotations

KIT = "ihp-sg13g2"
DBU_UM = 0.001          # 1 database unit = 1 nm
GRID_UM = 0.005         # manufacturing grid (offgrid rule of the kit's deck)

# (GDS layer, datatype) for the layers the drawers write.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "SalBlock": (28, 0),
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "EmWind": (33, 0),
    "TRANS": (26, 0),
}

# Design rules, in um, keyed by the kit's rule name.
RULES = {
    "Act.a": 0.15,    # min Activ width
    "Act.b": 0.21,    # min Activ space or notch
    "Act.c": 0.23,    # min Activ drain/source extension past the gate
    "Gat.a": 0.13,    # min GatPoly width (and 1.2 V channel length, Gat.a1 / Gat.a2)
    "Gat.b": 0.18,    # min GatPoly space or notch
    "Gat.c": 0.18,    # min GatPoly extension over Activ (end cap)
    "Gat.d": 0.07,    # min GatPoly space to Activ
    "Cnt.a": 0.16,    # Cont width, min and max
    "Cnt.b": 0.18,    # min Cont space
    "Cnt.c": 0.07,    # min Activ enclosure of Cont
    "Cnt.d": 0.07,    # min GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # min Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # min Cont on Activ space to GatPoly
    "Cnt.g2": 0.09,   # min pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,     # min Metal1 width
    "M1.b": 0.18,     # min Metal1 space or notch
    "M1.c1": 0.05,    # min Metal1 endcap enclosure of Cont
    "M1.e": 0.22,     # min Metal1 space, a line wider than 0.3 um over a 1 um run
    "M1.e_w": 0.30,   # M1.e holds beside a Metal1 line wider than this
    "M1.e_cr": 1.0,   # M1.e holds over a parallel run longer than this
    "M1.f": 0.60,     # min Metal1 space, a line wider than 10 um over a 10 um run
    "M1.f_w": 10.0,   # M1.f holds beside a Metal1 line wider than this
    "M1.f_cr": 10.0,  # M1.f holds over a parallel run longer than this
    "V1.a": 0.19,     # Via1 width, min and max
    "V1.b": 0.22,     # min Via1 space
    "V1.c": 0.01,     # min Metal1 enclosure of Via1
    "V1.c1": 0.05,    # min Metal1 endcap enclosure of Via1
    "M2.a": 0.20,     # min Metal2 width
    "M2.b": 0.21,     # min Metal2 space or notch
    "M2.c": 0.005,    # min Metal2 enclosure of Via1
    "M2.c1": 0.05,    # min Metal2 endcap enclosure of Via1
    "M2.e": 0.24,     # min Metal2 space, a line wider than 0.39 um over a 1 um run
    "Mn.e": 0.24,     # min Metal2 to Metal5 space (M2.e to M5.e), a wide line over a run
    "Mn.e_w": 0.39,   # Mn.e holds beside a Metal2 to Metal5 line wider than this
    "Mn.e_cr": 1.0,   # Mn.e holds over a parallel run longer than this
    "Mn.f": 0.60,     # min Metal2 to Metal5 space (M2.f to M5.f), a wide line over a run
    "Mn.f_w": 10.0,   # Mn.f holds beside a Metal2 to Metal5 line wider than this
    "Mn.f_cr": 10.0,  # Mn.f holds over a parallel run longer than this
    "Mn.a": 0.20,     # min Metal2 to Metal5 width
    "Mn.b": 0.21,     # min Metal2 to Metal5 space or notch
    "Mn.c": 0.005,    # min Metal(n) enclosure of Via(n-1)
    "Mn.c1": 0.05,    # min Metal(n) endcap enclosure of Via(n-1)
    "Mn.d": 0.144,    # min Metal2 to Metal5 area, um2
    "Vn.a": 0.19,     # Via2 to Via4 width, min and max
    "Vn.b": 0.22,     # min Via2 to Via4 space
    "Vn.c": 0.005,    # min Metal(n) enclosure of Via(n)
    "Vn.c1": 0.05,    # min Metal(n) endcap enclosure of Via(n)
    "TM2.bR": 5.0,    # min TopMetal2 space, a line wider than 5 um over a 50 um run (recommended)
    "TM2.bR_w": 5.0,  # TM2.bR holds beside a TopMetal2 line wider than this
    "TM2.bR_cr": 50.0,  # TM2.bR holds over a parallel run longer than this
    "TV1.a": 0.42,    # TopVia1 width, min and max
    "TV1.b": 0.42,    # min TopVia1 space
    "TV1.c": 0.10,    # min Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # min TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,    # min TopMetal1 width
    "TM1.b": 1.64,    # min TopMetal1 space or notch
    "TV2.a": 0.90,    # TopVia2 width, min and max
    "TV2.b": 1.06,    # min TopVia2 space
    "TV2.c": 0.50,    # min TopMetal1 enclosure of TopVia2
    "TV2.d": 0.50,    # min TopMetal2 enclosure of TopVia2
    "TM2.a": 2.00,    # min TopMetal2 width
    "TM2.b": 2.00,    # min TopMetal2 space or notch
    "MIM.a": 1.14,    # min MIM width
    "MIM.b": 0.60,    # min MIM space
    "MIM.c": 0.60,    # min Metal5 enclosure of MIM
    "MIM.d": 0.36,    # min MIM enclosure of TopVia1 (and Vmim)
    "MIM.e": 0.60,    # min TopMetal1 space to MIM
    "MIM.f": 1.30,    # min MIM area per device, um2
    "MIM.g": 5625.0,  # max MIM area per device, um2
    "NW.a": 0.62,     # min NWell width
    "NW.c": 0.31,     # min NWell enclosure of P+Activ
    "NW.e": 0.24,     # min NWell enclosure of an NWell tie in N+Activ
    "NW.f": 0.24,     # min NWell space to a substrate tie in P+Activ
    "pSD.a": 0.31,    # min pSD width
    "pSD.c": 0.18,    # min pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # min pSD enclosure of P+Activ in PWell
    "pSD.i": 0.30,    # min pSD enclosure of a PFET gate
    "pSD.j": 0.30,    # min pSD space to an NFET gate
    "LU.a": 20.0,     # max space from P+Activ in NWell to an NWell tie
    "LU.b": 20.0,     # max space from N+Activ in PWell to a substrate tie
}

# DC current limits from the kit's technology LEF (each LAYER's DCCURRENTDENSITY
# AVERAGE): mA per um of width on the metals, mA per cut on the vias.
DC_LIMITS = {
    "Metal1": 1.0,
    "Metal2": 2.0,
    "Metal3": 2.0,
    "Metal4": 2.0,
    "Metal5": 2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}
# The LEF gives no figure for Cont; "SG13G2 Process Specification", section 2.15
# (Maximum Current Densities, 11 years at 105 C), gives JMAXCNT, 0.3 mA a contact.
CONT_MA = 0.3

# The widest bus or strip a primitive draws. Wider lines would bring the 0.6 um spacing
# of lines above 10 um, so a set that needs more is refused.
MAX_LINE_UM = 5.0

# The largest channel length and finger width the drawers accept. These are the
# library's own bounds (the kit models are characterised to 10 um), not DRC rules.
MAX_L_UM = 10.0
MAX_W_UM = 10.0


def rule(name: str) -> int:
    """Value of a design rule in nm; an unknown name is an error, never a default."""
    try:
        return round(RULES[name] * 1000)
    except KeyError:
        raise KeyError(f"henlay.tech: no design rule named {name!r}") from None


GRID_NM = round(GRID_UM / DBU_UM)


def to_nm(um: float, what: str = "value") -> int:
    """A user length in um to nm; a value off the 5 nm grid is refused, naming it."""
    nm = round(um * 1000)
    if abs(nm - um * 1000) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{what} = {um} um is not on the {GRID_NM} nm grid")
    return nm


def up(nm: float) -> int:
    """Round a derived length up to the grid (never used on a user parameter)."""
    n = int(-(-round(nm * 1000) // 1000))
    return -(-n // GRID_NM) * GRID_NM
