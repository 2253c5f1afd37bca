"""cap_cmim array bench and limits."""

from __future__ import annotations

import math
import re

from henlay import cell as cells
from henlay import ngspice
from henlay.benches.mirror_simple import SAMPLES, chi_square_bound

CELL = "cmim_array"
# "SG13G2 Process Specification", section 2.12: CMIMA 1.35 / 1.5 / 1.65 fF/um2 (min,
# target, max) and CMIMP 40 aF/um. The kit's capacitor corners cap_bcs and cap_wcs
# scale the area term by 0.9 and 1.1, which are that min and max.
AREA_FF_UM2 = {"tt": 1.5, "passive_bcs": 1.35, "passive_wcs": 1.65}
PERIMETER_FF_UM = 0.040
FREQUENCY_HZ = 1e6
# A group's extracted capacitance against its hand figure, in %. The hand figure counts
# the MIM alone. The plate's fringe to Metal5 and the wiring only add to it, and the least
# unit keeps them under 10 %.
BELOW_PCT = 1.0
ABOVE_PCT = 10.0
# signoff asks a row whose deck never reads {vdd} for the reason, at a crossing's supply.
NO_SUPPLY = "the array has no supply: the bench drives B from its own source, so VDD moves nothing"
# Systematic ratio error between groups, in %. A unit beside the dummy ring takes about
# 0.25 fF more of the wiring than one among other groups' units, 1.8 % of the least unit
# (3 um, 14 fF), so a set whose groups see the ring unequally misses it and stays on
# signoff/pending.
RATIO_PCT = 1.0


def short(name: str) -> str:
    return name.removeprefix(f"{CELL}_")


def params_of(case):
    if case.cell != CELL:
        raise ValueError(f"case {case.name} is a {case.cell} case, not {CELL}")
    return cells.get(CELL).from_dict(dict(case.params))


def mim_ff(w: float, l: float, corner: str = "tt") -> float:
    """A w x l um MIM's capacitance from the process specification's area and perimeter
    figures."""
    return AREA_FF_UM2[corner] * w * l + PERIMETER_FF_UM * 2 * (w + l)


def unit_ff(params, corner: str = "tt") -> float:
    """One unit's capacitance."""
    return mim_ff(params.w, params.l, corner)


def group_ff(params, group: int, corner: str = "tt") -> float:
    return params.groups[group] * unit_ff(params, corner)


def unit_sigma_pct() -> float:
    """The relative sigma (%) of a 1 um2 unit in the kit's capacitor mismatch library,
    which scales every cap_cmim instance by 1 + (agauss(1, s, 1) - 1) / sqrt(w l / 1 um2)."""
    path = ngspice.kit() / "models" / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's capacitor mismatch library: {error}") from None
    body = re.search(r"^\.subckt cap_cmim .*?^\.ends", text, re.M | re.S | re.I)
    match = body and re.search(
        r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok != 1 \? 0 : 1\)\)'",
        body.group(0))
    scale = body and re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'",
                               body.group(0))
    if not match or not scale:
        raise RuntimeError(f"{path}: cap_cmim holds no area factor of the known form")
    return 100 * float(match.group(1))


def ratio_sigma_pct(params, group: int) -> float:
    """1 sigma of group's capacitance per unit over C1's: each unit draws its own factor."""
    unit = unit_sigma_pct() / math.sqrt(params.w * params.l)
    return unit * math.sqrt(1 / params.groups[0] + 1 / params.groups[group])


def group_sigma_pct(params) -> float:
    """1 sigma of a lone group's capacitance against its nominal."""
    return unit_sigma_pct() / math.sqrt(params.w * params.l * params.groups[0])


def copy(case, params, tag: str) -> list:
    """One copy of the array: B driven with 1 V AC, each top plate held at 0 V through its
    own sense source, VSS on ground. The hand figures take the corner's area capacitance
    from the kit's cap_carea."""
    kind = cells.get(CELL)
    nets = {"B": f"b_{tag}", "VSS": "0"}
    lines = [f"Vb_{tag} b_{tag} 0 dc 0 ac 1"]
    area, perimeter = params.w * params.l, 2 * (params.w + params.l)
    for group, count in enumerate(params.groups):
        name = f"c{group + 1}"
        nets[name.upper()] = f"{name}_{tag}"
        lines.append(f"V{name}_{tag} {name}_{tag} 0 0")
        lines.append(f".csparam {tag}_{name}_hand_ff = "
                     f"{{1e15*{count}*(cap_carea*{area:.6g} + {PERIMETER_FF_UM:g}e-15*{perimeter:.6g})}}")
    pins = " ".join(nets[port.name] for port in kind.ports(params))
    lines.append(f"X{tag} {pins} {case.name}")
    return lines


def figures(params, tag: str, prefix: str) -> tuple:
    """(let lines, names) of each group's capacitance, its error against the hand figure
    and each later group's ratio error against C1."""
    omega = 2 * math.pi * FREQUENCY_HZ
    lets, names = [], []
    for group in range(len(params.groups)):
        name = f"c{group + 1}"
        lets.append(f"let {prefix}{name}_ff = 1e15*imag(i(v{name}_{tag}))/{omega:.9g}")
        lets.append(f"let {prefix}{name}_err_pct = 100*({prefix}{name}_ff/{tag}_{name}_hand_ff - 1)")
        names += [f"{prefix}{name}_ff", f"{prefix}{name}_err_pct"]
    first = params.groups[0]
    for group in range(1, len(params.groups)):
        name = f"c{group + 1}"
        lets.append(f"let {prefix}{name}_ratio_err_pct = 100*(({prefix}{name}_ff/"
                    f"{params.groups[group]})/({prefix}c1_ff/{first}) - 1)")
        names.append(f"{prefix}{name}_ratio_err_pct")
    return lets, names


def deck(cases: list) -> str:
    if not cases:
        raise ValueError(f"no {CELL} case to bench")
    found = [(case, params_of(case)) for case in cases]
    sources = sorted({case.source for case in cases})
    lines = [f"{CELL} bench: each group's capacitance to the bottom plate",
             f"* Generated by henlay/benches/cmim_array.py from {', '.join(sources)}; do not edit.",
             f"* AC at {FREQUENCY_HZ:g} Hz: C = Im(I) / (2 pi f) in each top plate's sense source."]
    lets, names = [], []
    for case, params in found:
        key = short(case.name)
        lines += copy(case, params, key)
        more, printed = figures(params, key, f"{key}_")
        lets += more
        names += printed
    lines += [".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"] + lets
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(case, params) -> str:
    key = short(case.name)
    lines = [f"{case.name} mismatch bench: group capacitances of one sample",
             f"* Generated by henlay/benches/cmim_array.py from {case.source}; do not edit."]
    lines += copy(case, params, key)
    lets, names = figures(params, key, "")
    keep = [name for name in names if name.endswith("ratio_err_pct")] or ["c1_err_pct"]
    lines += [".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"] + lets
    lines += [f"print {' '.join(keep)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    if not cases:
        raise ValueError(f"no {CELL} case to bench")
    found = [(case, params_of(case)) for case in cases]
    benches = [dict(name=CELL, deck=f"signoff/benches/{CELL}.sp")]
    decks = {f"{CELL}.sp": deck(cases)}
    rows = []
    for case, params in found:
        key = short(case.name)
        for group in range(len(params.groups)):
            name = f"c{group + 1}"
            hand = ", ".join(f"{group_ff(params, group, corner):.4g}" for corner in AREA_FF_UM2)
            rows.append(dict(
                name=f"ca_{key}_{name}", figure=f"{CELL}.{key}_{name}_err_pct",
                min=-BELOW_PCT, max=ABOVE_PCT, unit="%", reason=NO_SUPPLY,
                about=f"{case.name}: {name.upper()} to B against its MIM area and perimeter, "
                      f"{hand} fF at tt, bcs, wcs"))
        for group in range(1, len(params.groups)):
            name = f"c{group + 1}"
            rows.append(dict(
                name=f"ca_{key}_{name}_ratio", figure=f"{CELL}.{key}_{name}_ratio_err_pct",
                min=-RATIO_PCT, max=RATIO_PCT, unit="%", reason=NO_SUPPLY,
                about=f"{case.name}: {name.upper()} / C1 per unit - 1, units "
                      f"{params.groups[group]}:{params.groups[0]}"))

    # Add a mismatch bench and its sigma rows per case.
    low, high = chi_square_bound()
    for case, params in found:
        key = short(case.name)
        bench = f"ca_mismatch_{key}"
        benches.append(dict(name=bench, deck=f"signoff/benches/{CELL}_mismatch_{key}.sp"))
        decks[f"{CELL}_mismatch_{key}.sp"] = mismatch_deck(case, params)
        if len(params.groups) == 1:
            sigma = group_sigma_pct(params)
            rows.append(dict(
                name=f"ca_{key}_c1_sigma", figure=f"{bench}.c1_err_pct",
                min=float(f"{sigma * low:.3g}"), max=float(f"{sigma * high:.3g}"), unit="%",
                samples=SAMPLES, statistic="sigma",
                about=f"{case.name}: 1 sigma of C1 over {SAMPLES} samples; hand figure "
                      f"{sigma:.3g} %, times {low:.2f} to {high:.2f}"))
        for group in range(1, len(params.groups)):
            name = f"c{group + 1}"
            sigma = ratio_sigma_pct(params, group)
            rows.append(dict(
                name=f"ca_{key}_{name}_ratio_sigma", figure=f"{bench}.{name}_ratio_err_pct",
                min=float(f"{sigma * low:.3g}"), max=float(f"{sigma * high:.3g}"), unit="%",
                samples=SAMPLES, statistic="sigma",
                about=f"{case.name}: 1 sigma of the {name.upper()} / C1 ratio over {SAMPLES} "
                      f"samples; hand figure {sigma:.3g} %, times {low:.2f} to {high:.2f}"))
    return benches, rows, decks
