"""Matched pair benches and limits.

Shared by pair_interdigitated and pair_centroid; each cell's bench module calls config()
with its name and a two-letter prefix that keeps its bench and row names apart.

Systematic offset. One deck per cell holds one copy of each case. An ideal tail source
draws 2 x I from S (nmos: S to ground; pmos: VDD to S), I = drain_ua(params) of each
device. DA and DB are held at one fixed voltage through 0 V sense sources, GA at a fixed
common mode, and a servo drives GB until I(DA) = I(DB):

    V(GB) = V(GA) +- SERVO_SPAN_V x tanh(SERVO_GAIN / SERVO_SPAN_V x (I(DA) - I(DB)) / I)

(+ for nmos, - for pmos: negative feedback). Its slope is SERVO_GAIN (1000 V per unit of
relative current imbalance), which leaves an error of 1 / (SERVO_GAIN x gm/Id) of the
offset, under 5e-4 at gm/Id above 2 /V. The bound of +-0.3 V holds the gate off a false
solution a few volts past the rail, where gate-induced drain leakage turns the device back
on; an unbounded servo landed there in up to a quarter of the mismatch samples of a case.
The offset is V(GB) - V(GA) at equal drain currents, printed in uV.

Bias. nmos: GA at VDD/2 + 0.25 V, drains at VDD/2 + 0.35 V; pmos: GA at VDD/2 - 0.25 V,
drains at VDD/2 - 0.35 V. The drains sit 0.1 V beyond the gate, so every device is in
saturation at every corner. On the kit's corners at VDD = 1.2 V this keeps S at least
0.17 V above VSS (nmos_min at ss) and 0.2 V below VDD (pmos_min at ss), room for a real
tail device's Vdsat, and never lets the ideal tail push S past a rail and forward-bias the
source junction.

Limits, the project's own:
- Systematic offset within +-10 % of the case's Pelgrom offset sigma (below), at every
  corner after extraction. The schematic is symmetric and gives 0 (under 10 uV where end
  dummies leak into one drain only); a pair drawn right adds the IR drop of its extracted
  source wiring that its placement does not cancel, I x delta R_S. That matters only next
  to the pair's random offset: 10 % of sigma raises the failures of a +-3 sigma offset
  budget from 0.270 % to 0.284 %. Both cells cancel the source drop by placement: the
  one-row cell puts every source region between one A and one B finger, and the two-row
  cell swaps A and B between rows with S fed at their mirror line. What remains is the
  drain wiring and, where end dummies share DA's diffusion, their off-state leakage
  (under 5 % of sigma in the primitives sign-off run). A wiring fault is far outside the
  limit: one finger of A on DB or GB, or one source region left off, shifts the current
  share by 1 / (2 units) or more, an offset near 1 / (units x gm/Id), 5 to 70 sigma over
  the sweep; a source strap of a different width in A and B adds I x delta R_S.
- Offset sigma, over SAMPLES mismatch samples at tt: the Pelgrom figure of the pair,

      sigma(Vos) = sqrt(2) x sqrt(A_VT^2 + (A_beta / (gm/Id))^2) / sqrt(W L),

  W = 2 units x w the whole width of one device, times the chi-square bound of the sample
  sigma for SAMPLES samples (two-sided, 1 in 1000). The kit draws delvto and factuo per
  instance with sigma A / sqrt(w l m), w the instance's whole width; MA and MB are one
  instance each, so each carries A_VT / sqrt(W L) of threshold and A_beta / sqrt(W L)
  of relative current, which a gate step of (A_beta / sqrt(W L)) / (gm/Id) undoes, and
  the two devices' draws add in quadrature (sqrt 2). A_VT and A_beta come from the
  kit's mismatch library; gm/Id is MA's at I and at the bench's bias on the kit's tt
  models. The kit's dw = 4 nm and dl = 2 nm are drawn once per instance whatever its
  size and are left out of the estimate: they add a few % in quadrature at l = 0.13 um
  and less above. These rows characterise the model at the pair's area; the placement
  checker proves the layout's matching.

Each cell has one mismatch deck per case, so that a new case never redraws another
case's samples; a .nodeset on S and GB starts every sample at the servo's own solution.
"""

from __future__ import annotations

import math
import tempfile
from pathlib import Path

from henlay import cell as cells
from henlay import ngspice
from henlay.benches.mirror_simple import SAMPLES, chi_square_bound, kit_mismatch
from henlay.devices import pair

SERVO_GAIN = 1000.0        # V of gate per unit of relative current imbalance
SERVO_SPAN_V = 0.3         # bound of the servo's gate step
GATE_SHIFT_V = 0.25        # gate common mode from VDD / 2, up for nmos, down for pmos
DRAIN_SHIFT_V = 0.35       # drains from VDD / 2, beyond the gate
VGS_GUESS_V = 0.45         # |Vgs| of the .nodeset on S
OFFSET_LIMIT = 0.1         # systematic offset limit as a fraction of sigma(Vos)
GM_STEP_V = 0.001          # gate step each side of the bias for gm/Id
VDD_V = 1.2                # supply of the gm/Id run; signoff's corners all take 1.2 V


def short(cell: str, name: str) -> str:
    return name.removeprefix(f"{cell}_")


def bias(kind: str, vdd) -> tuple:
    """(gate, drain) voltages as deck expressions of vdd, or numbers for a number."""
    sign = 1 if kind == "nmos" else -1
    if isinstance(vdd, str):
        return (f"{{{vdd}/2{sign * GATE_SHIFT_V:+g}}}", f"{{{vdd}/2{sign * DRAIN_SHIFT_V:+g}}}")
    return vdd / 2 + sign * GATE_SHIFT_V, vdd / 2 + sign * DRAIN_SHIFT_V


def params_of(cell: str, case):
    """The case's parameters; a case of another cell or a garbled set fails."""
    if case.cell != cell:
        raise ValueError(f"case {case.name} is a {case.cell} case, not {cell}")
    return cells.get(cell).from_dict(dict(case.params))


def servo(sense: str) -> str:
    """The servo's gate step: SERVO_GAIN x sense near zero, bounded by SERVO_SPAN_V."""
    return f"{SERVO_SPAN_V:g}*tanh({SERVO_GAIN / SERVO_SPAN_V:g}*{sense})"


def copy_lines(case, params, tag: str, gate: str, drain: str) -> list:
    """One copy of the bench: the cell, its tail, sense sources and servo on GB."""
    current = pair.drain_ua(params)
    sense = f"(i(va_{tag})-i(vb_{tag}))/{current * 1e-6:.6g}"
    if params.type == "nmos":
        return [f"X{tag} {gate} gb_{tag} da_{tag} db_{tag} s_{tag} 0 {case.name}",
                f"Itail_{tag} s_{tag} 0 {2 * current:.6g}u",
                f"Va_{tag} {drain} da_{tag} 0",
                f"Vb_{tag} {drain} db_{tag} 0",
                f"Bservo_{tag} gb_{tag} 0 V=V({gate})+{servo(sense)}"]
    return [f"X{tag} {gate} gb_{tag} da_{tag} db_{tag} s_{tag} vdd 0 {case.name}",
            f"Itail_{tag} vdd s_{tag} {2 * current:.6g}u",
            f"Va_{tag} da_{tag} {drain} 0",
            f"Vb_{tag} db_{tag} {drain} 0",
            f"Bservo_{tag} gb_{tag} 0 V=V({gate})-{servo(sense)}"]


def nodeset(params, tag: str) -> str:
    gate, _ = bias(params.type, "vdd")
    sign = -1 if params.type == "nmos" else 1
    source = gate[:-1] + f"{sign * VGS_GUESS_V:+g}}}"
    return f".nodeset v(s_{tag})={source} v(gb_{tag})={gate}"


def supplies(kinds: set) -> list:
    lines = ["Vdd vdd 0 {vdd}"]
    for kind in sorted(kinds):
        letter = kind[0]
        gate, drain = bias(kind, "vdd")
        lines += [f"Vg{letter} g{letter} 0 {gate}", f"Vd{letter} d{letter} 0 {drain}"]
    return lines


def deck(cell: str, cases: list) -> str:
    """The systematic offset deck of a cell's drawn cases."""
    if not cases:
        raise ValueError(f"no {cell} case to bench")
    found = [(case, params_of(cell, case)) for case in cases]
    sources = sorted({case.source for case in cases})
    lines = [
        f"{cell} bench: systematic input offset V(GB) - V(GA) at equal drain currents",
        f"* Generated by henlay/benches/pair.py from {', '.join(sources)}; do not edit.",
        "* One copy per cell: tail 2 x I, drains held at one voltage, servo on GB.",
    ]
    lines += supplies({params.type for _, params in found})
    lets, names = [], []
    for case, params in found:
        key = short(cell, case.name)
        letter = params.type[0]
        lines.append(f"* {key}: {params.type}, I = {pair.drain_ua(params):g} uA per device")
        lines += copy_lines(case, params, key, f"g{letter}", f"d{letter}")
        lines.append(nodeset(params, key))
        lets.append(f"let {key}_offset_uv = 1e6*(v(gb_{key})-v(g{letter}))")
        names.append(f"{key}_offset_uv")
    lines += [".control", "op"] + lets + [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(cell: str, case, params) -> str:
    """One case's mismatch deck: the same bench, offset in mV."""
    key = short(cell, case.name)
    letter = params.type[0]
    lines = [
        f"{case.name} mismatch bench: input offset of one sample",
        f"* Generated by henlay/benches/pair.py from {case.source}; do not edit.",
    ]
    lines += supplies({params.type})
    lines += copy_lines(case, params, key, f"g{letter}", f"d{letter}")
    lines += [nodeset(params, key),
              ".control", "op",
              f"let offset_mv = 1e3*(v(gb_{key})-v(g{letter}))",
              "print offset_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sigma_vos_mv(params, gm_id: float, coefficients: tuple) -> float:
    """1 sigma of the pair's input offset (mV) by the Pelgrom model."""
    a_vt, a_beta = coefficients
    area = params.w * 2 * params.units * params.l
    return 1000 * math.sqrt(2) * math.hypot(a_vt, a_beta / gm_id) / math.sqrt(area)


def gm_over_id(cell: str, cases: list) -> dict:
    """gm/Id (1/V) of each case's MA at I and the bench's bias, kit tt models: its source
    found by a tail of I at the gate common mode, then held there while the gate steps
    by +-GM_STEP_V; gm/Id = ln(I+ / I-) / (2 GM_STEP_V)."""
    kind = cells.get(cell)
    lines = [f"{cell} gm/Id of MA at the bench's bias", ".lib cornerMOSlv.lib mos_tt",
             f"Vdd vdd 0 {VDD_V:g}"]
    names = []
    for index, case in enumerate(cases):
        params = params_of(cell, case)
        device = next(item for item in kind.schematic(params) if item.name == "MA")
        gate, drain = bias(params.type, VDD_V)
        body = "0" if params.type == "nmos" else "vdd"
        size = f"w={device.w * device.ng:g}u l={device.l:g}u ng={device.ng}"
        current = pair.drain_ua(params)
        node = f"c{index}"
        lines += [f"Vd{node} d{node} 0 {drain:g}", f"Vg{node} g{node} 0 {gate:g}"]
        if params.type == "nmos":
            lines.append(f"I{node} s{node} 0 {current:.6g}u")
        else:
            lines.append(f"I{node} vdd s{node} {current:.6g}u")
        lines.append(f"X{node} d{node} g{node} s{node} {body} {device.model} {size}")
        for step, shift in (("p", GM_STEP_V), ("m", -GM_STEP_V)):
            tag = f"{node}{step}"
            lines += [f"Vg{tag} g{tag} 0 {gate + shift:g}",
                      f"E{tag} s{tag} 0 s{node} 0 1",
                      f"Vs{tag} d{node} d{tag} 0",
                      f"X{tag} d{tag} g{tag} s{tag} {body} {device.model} {size}"]
        names.append(f"gm_id_{index}")
    lines += [".control", "op"]
    for index, case in enumerate(cases):
        sign = 1 if params_of(cell, case).type == "nmos" else -1
        lines.append(f"let gm_id_{index} = {sign}*ln(i(vsc{index}p)/i(vsc{index}m))"
                     f"/{2 * GM_STEP_V:g}")
    lines += [f"print {' '.join(names)}", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="henlay-gm-") as folder:
        found = ngspice.run("\n".join(lines), Path(folder), names)
    values = {case.name: found[f"gm_id_{index}"][0] for index, case in enumerate(cases)}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"{name}: gm/Id = {value} /V is not a positive figure")
    return values


def config(cases: list, cell: str, prefix: str) -> tuple:
    """(benches, spec rows, deck files) of a pair cell's drawn cases."""
    if not cases:
        raise ValueError(f"no {cell} case to bench")
    found = [(case, params_of(cell, case)) for case in cases]
    gm_id = gm_over_id(cell, cases)
    sigma = {case.name: sigma_vos_mv(params, gm_id[case.name], kit_mismatch(params.type))
             for case, params in found}

    # Add the systematic bench and an offset row per case.
    benches = [dict(name=cell, deck=f"signoff/benches/{cell}.sp")]
    decks = {f"{cell}.sp": deck(cell, cases)}
    rows = []
    for case, params in found:
        key = short(cell, case.name)
        limit = float(f"{OFFSET_LIMIT * sigma[case.name] * 1000:.3g}")
        rows.append(dict(
            name=f"{prefix}_{key}_offset", figure=f"{cell}.{key}_offset_uv",
            min=-limit, max=limit, unit="uV",
            about=f"{case.name}: V(GB) - V(GA) at equal drain currents, "
                  f"I = {pair.drain_ua(params):g} uA each; within "
                  f"{OFFSET_LIMIT * 100:g} % of sigma(Vos) = {sigma[case.name]:.3g} mV"))

    # Add a mismatch bench and an offset-sigma row per case.
    low, high = chi_square_bound()
    for case, params in found:
        key = short(cell, case.name)
        bench = f"{prefix}_mismatch_{key}"
        benches.append(dict(name=bench, deck=f"signoff/benches/{cell}_mismatch_{key}.sp"))
        decks[f"{cell}_mismatch_{key}.sp"] = mismatch_deck(cell, case, params)
        value = sigma[case.name]
        rows.append(dict(
            name=f"{prefix}_{key}_offset_sigma", figure=f"{bench}.offset_mv",
            min=float(f"{value * low:.3g}"), max=float(f"{value * high:.3g}"), unit="mV",
            samples=SAMPLES, statistic="sigma",
            about=f"{case.name}: 1 sigma of the input offset over {SAMPLES} samples at tt; "
                  f"Pelgrom {value:.3g} mV at gm/Id = {gm_id[case.name]:.3g} /V, "
                  f"times {low:.2f} to {high:.2f}"))
    return benches, rows, decks
