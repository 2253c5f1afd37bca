"""rppd string bench."""

from __future__ import annotations

import math
import re

from henlay import cell as cells
from henlay import ngspice
from henlay.benches.mirror_simple import SAMPLES, chi_square_bound
from henlay.cells import rppd_string

CELL = "rppd_string"
PREFIX = "rs"
# The string against its hand figure, at each corner. The kit's rppd subcircuit passes
# W = w + 6 nm to a model that adds its own 6 nm (xw), so a simulated segment is 12 nm
# wider than drawn where the specification's DWRPPD says 6 nm: 1.0 % low at w = 0.5 um.
TOLERANCE_PCT = 1.5
# A tap's systematic ratio error: the segments are alike and the wiring's resistance is
# not extracted (parasitics "c"), so only the model's voltage coefficient is left.
RATIO_LIMIT_PCT = 0.1
CORNERS = {"tt": "typ", "passive_bcs": "bcs", "passive_wcs": "wcs"}
# What a row at a corner of another supply says: the bench has none.
NO_SUPPLY = "the string has no supply: the bench forces its current, so VDD moves nothing"


def short(name: str) -> str:
    return name.removeprefix(f"{CELL}_")


def params_of(case):
    if case.cell != CELL:
        raise ValueError(f"case {case.name} is a {case.cell} case, not {CELL}")
    return cells.get(CELL).from_dict(dict(case.params))


def library(name: str) -> str:
    path = ngspice.kit() / "models" / name
    try:
        return path.read_text(encoding="latin-1")
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's {name}: {error}") from None


def corner_sheet(corner: str) -> float:
    """rsh_rppd of the kit's resistor corner library, typ, bcs or wcs."""
    text = library("cornerRES.lib")
    body = re.search(rf"^\.LIB res_{corner}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    match = body and re.search(r"\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", body.group(1))
    if not match:
        raise RuntimeError(f"cornerRES.lib: no rsh_rppd in res_{corner}")
    return float(match.group(1))


def mismatch_terms() -> dict:
    """The rppd figures of the kit's resistor mismatch library: the subcircuit's width
    offset, the model's own offset xw, and smm_rsh (%um), smm_w and smm_l (um^1.5)."""
    text = library("resistors_mod_mismatch.lib")
    body = re.search(r"^\.subckt rppd .*?^\.ends", text, re.M | re.S | re.I)
    model = body and re.search(r"^\.model res_rppd r3_cmc(.*?)(?=^\.ends)", body.group(0),
                               re.M | re.S | re.I)
    if not model:
        raise RuntimeError("resistors_mod_mismatch.lib: no rppd subcircuit with its model")
    found = {}
    offset = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body.group(0))
    found["width_offset_um"] = float(offset.group(1)) * 1e6 if offset else None
    for key in ("xw", "smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{key}\s*=\s*([0-9.eE+-]+)", model.group(1), re.M)
        found[key] = float(match.group(1)) if match else None
    missing = [key for key, value in found.items() if value is None]
    if missing:
        raise RuntimeError(f"resistors_mod_mismatch.lib: rppd gives no {', '.join(missing)}")
    return found


def segment_sigma(w: float, l: float) -> float:
    """Relative 1 sigma of one segment's resistance from the mismatch library: its sheet,
    width and length terms on the body, none on the heads' metal-to-body resistance."""
    terms = mismatch_terms()
    width = w + terms["width_offset_um"]
    effective = width + terms["xw"]
    body = (0.01 * terms["smm_rsh"]) ** 2 / (l * width) \
        + (terms["smm_w"] / math.sqrt(l) / effective) ** 2 \
        + (terms["smm_l"] / math.sqrt(width) / l) ** 2
    body_ohm = corner_sheet("typ") * l / effective
    end_ohm = 2 * rppd_string.END_OHM_UM / w
    return math.sqrt(body) * body_ohm / (body_ohm + end_ohm)


def below(params, tap: int) -> int:
    """Segments from tap T(tap) to B."""
    return sum(rppd_string.counts(params)[tap:])


def tap_sigma_pct(params, tap: int) -> float:
    """1 sigma of tap T(tap)'s ratio error, %: its ratio x = R(T to B) / R(A to B) moves
    by (1 - x) times the difference of the two sides' relative errors."""
    total = sum(rppd_string.counts(params))
    low = below(params, tap)
    share = low / total
    sigma = segment_sigma(params.w, params.l)
    return 100 * (1 - share) * sigma * math.sqrt(1 / low + 1 / (total - low))


def copy(case, params, tag: str) -> list:
    """One copy: the string's current forced into A, B and VSS at ground, taps open."""
    taps = " ".join(f"t{index + 1}_{tag}" for index in range(len(rppd_string.tap_names(params))))
    pins = " ".join(part for part in (f"a_{tag} 0", taps, "0") if part)
    return [f"I{tag} 0 a_{tag} {params.current:.6g}u", f"X{tag} {pins} {case.name}"]


def figures(params, tag: str, key: str) -> list:
    """let lines of the string's resistance, each section's, and each tap's ratio error."""
    current = f"{params.current:.6g}e-6"
    taps = rppd_string.tap_names(params)
    nodes = [f"v(a_{tag})"] + [f"v(t{index + 1}_{tag})" for index in range(len(taps))] + ["0"]
    lines = [f"let {key}r_kohm = v(a_{tag})/{current}/1000"]
    total = sum(rppd_string.counts(params))
    if taps:
        for index in range(len(nodes) - 1):
            lines.append(f"let {key}s{index + 1}_r_kohm = ({nodes[index]}-{nodes[index + 1]})"
                         f"/{current}/1000")
        for index in range(len(taps)):
            nominal = below(params, index + 1) / total
            lines.append(f"let {key}t{index + 1}_ratio_err_pct = "
                         f"100*(v(t{index + 1}_{tag})/v(a_{tag})/{nominal:.9g} - 1)")
    return lines


def names(lines: list) -> list:
    return [line.split()[1] for line in lines]


def deck(cases: list) -> str:
    if not cases:
        raise ValueError(f"no {CELL} case to bench")
    found = [(case, params_of(case)) for case in cases]
    sources = sorted({case.source for case in cases})
    lines = [f"{CELL} bench: resistance of the string and its sections, tap ratio errors",
             f"* Generated by henlay/benches/rppd_string.py from {', '.join(sources)}; do not edit."]
    lets = []
    for case, params in found:
        key = short(case.name)
        lines += copy(case, params, key)
        lets += figures(params, key, f"{key}_")
    lines += [".control", "op"] + lets + [f"print {' '.join(names(lets))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(case, params) -> str:
    key = short(case.name)
    lets = figures(params, key, "")
    lines = [f"{case.name} mismatch bench: resistance and tap ratios of one sample",
             f"* Generated by henlay/benches/rppd_string.py from {case.source}; do not edit."]
    lines += copy(case, params, key)
    lines += [".control", "op"] + lets + [f"print {' '.join(names(lets))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistance_rows(name: str, figure: str, hand: dict, what: str) -> list:
    """A row at each of the kit's resistor corners against that corner's hand figure,
    and one row for the crossings across the corners' spread."""
    rows = []
    low, high = 1 - TOLERANCE_PCT / 100, 1 + TOLERANCE_PCT / 100
    for corner, sheet in CORNERS.items():
        value = hand[sheet]
        rows.append(dict(
            name=f"{name}_{sheet}", figure=figure, min=float(f"{value * low:.4g}"),
            max=float(f"{value * high:.4g}"), unit="kOhm", corners=[corner],
            reason=f"the hand figure takes the sheet resistance of res_{sheet}",
            about=f"{what} at res_{sheet}; hand figure {value:.4g} kOhm, within "
                  f"{TOLERANCE_PCT:g} %", only="project"))
    rows.append(dict(
        name=name, figure=figure, min=float(f"{hand['bcs'] * low:.4g}"),
        max=float(f"{hand['wcs'] * high:.4g}"), unit="kOhm",
        about=f"{what} within the kit's resistor corners, {hand['bcs']:.4g} to "
              f"{hand['wcs']:.4g} kOhm by hand, {TOLERANCE_PCT:g} % beyond",
        reason=NO_SUPPLY, only="crossings"))
    return rows


def config(cases: list) -> tuple:
    """(benches, spec rows, deck files) of the drawn cases."""
    if not cases:
        raise ValueError(f"no {CELL} case to bench")
    found = [(case, params_of(case)) for case in cases]
    sheets = {corner: corner_sheet(corner) for corner in CORNERS.values()}
    low, high = chi_square_bound()
    benches = [dict(name=CELL, deck=f"signoff/benches/{CELL}.sp")]
    decks = {f"{CELL}.sp": deck(cases)}
    rows = []
    for case, params in found:
        key = short(case.name)
        total = sum(rppd_string.counts(params))
        hand = {corner: rppd_string.string_ohm(params, sheet) / 1000
                for corner, sheet in sheets.items()}
        rows += resistance_rows(f"{PREFIX}_{key}_r", f"{CELL}.{key}_r_kohm", hand,
                                f"{case.name}: resistance A to B of {total} segments")
        taps = rppd_string.tap_names(params)
        for index, count in enumerate(rppd_string.counts(params) if taps else []):
            hand = {corner: count * rppd_string.segment_ohm(params.w, params.l, sheet) / 1000
                    for corner, sheet in sheets.items()}
            for row in resistance_rows(f"{PREFIX}_{key}_s{index + 1}_r",
                                       f"{CELL}.{key}_s{index + 1}_r_kohm", hand,
                                       f"{case.name}: section {index + 1}, {count} segment(s)"):
                if row["only"] == "project":
                    rows.append(row)
        for index, name in enumerate(taps):
            nominal = below(params, index + 1)
            rows.append(dict(
                name=f"{PREFIX}_{key}_t{index + 1}_ratio",
                figure=f"{CELL}.{key}_t{index + 1}_ratio_err_pct",
                min=-RATIO_LIMIT_PCT, max=RATIO_LIMIT_PCT, unit="%", reason=NO_SUPPLY,
                about=f"{case.name}: V({name}) / V(A) against {nominal}/{total}, B at ground"))

        # Sample the string's mismatch: each tap's ratio, or a plain string's resistance.
        bench = f"{PREFIX}_mismatch_{key}"
        benches.append(dict(name=bench, deck=f"signoff/benches/{CELL}_mismatch_{key}.sp"))
        decks[f"{CELL}_mismatch_{key}.sp"] = mismatch_deck(case, params)
        for index, name in enumerate(taps):
            sigma = tap_sigma_pct(params, index + 1)
            rows.append(dict(
                name=f"{PREFIX}_{key}_t{index + 1}_ratio_sigma",
                figure=f"{bench}.t{index + 1}_ratio_err_pct",
                min=float(f"{sigma * low:.3g}"), max=float(f"{sigma * high:.3g}"), unit="%",
                samples=SAMPLES, statistic="sigma",
                about=f"{case.name}: 1 sigma of {name}'s ratio error over {SAMPLES} samples; "
                      f"hand figure {sigma:.3g} %, times {low:.2f} to {high:.2f}"))
        if not taps:
            sigma = segment_sigma(params.w, params.l) / math.sqrt(total)
            rows.append(dict(
                name=f"{PREFIX}_{key}_r_sigma", figure=f"{bench}.r_kohm",
                min=float(f"{sigma * low:.3g}"), max=float(f"{sigma * high:.3g}"),
                samples=SAMPLES, statistic="sigma/mean",
                about=f"{case.name}: 1 sigma over the mean of the resistance over {SAMPLES} "
                      f"samples; hand figure {100 * sigma:.3g} %, times {low:.2f} to "
                      f"{high:.2f}"))
    return benches, rows, decks
