# henlay primitives

Each primitive is a parameterised cell drawn by henlay's own row drawer on the kit's
layers. You build every case of the sweeps with `make`; each case gives a GDS layout, a
SPICE subcircuit (views/spice), a CDL netlist for the kit's KLayout LVS deck and an xschem
symbol (views/xschem). Every figure on this page comes from the primitives sign-off run
of 24 December 2026 (`make signoff-primitives`, parasitics "rc", five process corners at
1.2 V and 27 C), unless the table says otherwise.

## mirror_simple

A 1:N current mirror of sg13_lv_nmos or sg13_lv_pmos in one mirror-symmetric row. A unit
is two fingers sharing one drain. The reference device MR has `units` units and the
output device MO has `units x ratio` units, placed as a palindrome with the reference
units spread evenly, so MR and MO share one centroid.

    dummies on, units 2, ratio 1:   DUML | R R | O O | O O | R R | DUMR
    (each letter is a finger; R = MR, O = MO; | = a shared source on the rail)

### Ports

| port | direction | layer | net |
|---|---|---|---|
| IN | in | Metal2 | reference drain and every gate |
| OUT | out | Metal2 | output drain |
| VDD | power | Metal1 | pmos only: sources and n-well tie |
| VSS | ground | Metal1 | nmos sources and substrate tie; pmos substrate tie |

### Parameters

| parameter | default | range |
|---|---|---|
| type | nmos | nmos or pmos |
| w | 1.0 um | 0.3 um to 10 um per finger, on the 5 nm grid |
| l | 0.5 um | 0.13 um to 10 um |
| units | 2 | 1 to 16; a set with no palindrome is refused |
| ratio | 1 | 1 to 16 |
| dummies | true | one end dummy each side, gate and drain on the rail |
| current | 0 uA | the reference current the cell is rated for; 0 takes the bench's 2 uA (nmos) or 0.7 uA (pmos) per square |
| ring | none | an enclosing guard ring: none, substrate (tied to VSS) or nwell (pmos only, tied to VDD) |

### Drawing

Every reference drain rises in Metal2 to the IN bus above the row, which also holds the
gate stubs. Gate and drain are therefore joined at each reference drain, and the
reference current never flows through a gate jumper. Output drains fall to the OUT bus
below the row, placed as far below the drain cuts as the IN bus is above them, so both
devices have the same drain wiring. Every drain takes at least two Via1 cuts.

With dummies on, every unit has a gate at the same pitch on both sides. With dummies off,
the two end units face the end of the Activ while the inner units face gates, so their
edges differ and a small systematic error remains.

Strips, buses and the tie strip are sized from the rated current and the kit's DC limits
(technology LEF): 1 mA/um on Metal1, 2 mA/um on Metal2 and 0.4 mA a Via1 cut. The LEF
gives no figure for Cont, so contacts take the 0.3 mA of the kit's "SG13G2 Process
Specification" (section 2.15). A set that needs a line wider than 5 um, a strip wider
than fits beside the gate, more current than its contacts carry, or buses that push the
tie beyond LU.b (nmos) or LU.a (pmos) of the row's far edge, is refused with a message
that names `current` and the limit.

### Guard ring

With `ring` set, a closed tie ring 0.5 um wide is drawn 1 um outside everything the cell
holds, and a Metal1 strap joins it to the cell's own tie: down from the VSS strip for a
substrate ring, left from the VDD strip for an n-well ring. The ring adds no port and,
unlike a bare ring cell, carries no tie marker. An n-well ring needs a well net, so an
nmos cell refuses it. The same holds for both pairs.

### Benches and limits

Every limit below is the project's own, held at every corner after Magic RC extraction.
The reference current is the cell's `current`, or 2 uA (nmos) and 0.7 uA (pmos) per
square of the reference device, a little above Vgs - Vt = 0.1 V at tt, so every mirror
of the sweep runs at one inversion level whatever its size.

| row | bench | limit | reason |
|---|---|---|---|
| ratio error | I_ref into IN; OUT held at V(IN) | within 0.5 % | A mirror drawn right has only the error of its extracted wiring and its leakage (0.16 % at most, n_rated at ff with 0.8 mA). A finger pair wired to the wrong side moves it by 1 / units or more. |
| r_out | OUT held at V(IN) + 25 mV and - 25 mV; r_out = 50 mV / (I_out(+) - I_out(-)) | at least V_A,min / I_out | V_A,min is 1 V for nmos and for pmos under 0.5 um, 3 V for pmos from 0.5 um: the least Early voltage that the op-amp's bias and folding budgets take for a plain mirror at Vds about Vgs. |
| ratio sigma | OUT held at V(IN), 40 fixed-seed mismatch samples at tt, one deck per case | the Pelgrom figure times 0.646 to 1.384 | The chi-square bound of a sample sigma of 40 samples at 1 in 1000, two-sided. |

The Pelgrom figure of the ratio error is

    sigma = sqrt((gm/Id x A_VT)^2 + A_beta^2) x sqrt(1 / area_ref + 1 / area_out),

with A_VT and A_beta from the kit's mismatch library and gm/Id of the reference device at
its current on the kit's tt models. The kit applies delvto and factuo with sigma
A / sqrt(w l m) over an instance's whole gate area, and dw (4 nm) and dl (2 nm) once per
instance whatever its size; those two are left out, which costs about 5 % at l = 0.13 um
and less above.

### Measured figures

The ratio error is I_out / (ratio x I_ref) - 1 with OUT held at V(IN), over the five
corners. r_out is the least over the corners. The ratio sigma is the sample sigma of 40
fixed-seed mismatch samples at tt, against the Pelgrom figure of the two gate areas times
the chi-square bound for 40 samples. These sigma rows characterise the kit's model at the
cell's area; the placement checker proves the layout's matching.

| case | type | w / l (um) | units : output | I_ref (uA) | ratio error (%) | r_out min (kOhm) | ratio sigma (%) | sigma limit (%) |
|---|---|---|---|---|---|---|---|---|
| n_min | nmos | 0.3 / 0.13 | 2 : 2 | 18.5 | -0.062 to -0.061 | 79.9 (limit 54.1) | 16.8 | 10.6 to 22.8 |
| n_r2 | nmos | 1 / 0.5 | 1 : 2 | 8 | +0.024 to +0.024 | 93.7 (limit 62.5) | 6.58 | 4.44 to 9.52 |
| n_r4_nodummy | nmos, no dummies | 1 / 0.5 | 1 : 4 | 8 | +0.000 to +0.000 | 46.9 (limit 31.2) | 6.52 | 4.06 to 8.69 |
| n_r3 | nmos | 2 / 1 | 2 : 6 | 16 | +0.030 to +0.030 | 35 (limit 20.8) | 2.14 | 1.53 to 3.28 |
| n_large_r8 | nmos | 5 / 2 | 1 : 8 | 10 | -0.049 to -0.046 | 24.4 (limit 12.5) | 1.35 | 0.904 to 1.94 |
| n_wide | nmos | 10 / 0.5 | 2 : 2 | 160 | +0.030 to +0.030 | 8.84 (limit 6.25) | 1.9 | 1.18 to 2.53 |
| p_min | pmos | 0.3 / 0.13 | 2 : 2 | 6.46 | -0.025 to -0.025 | 247 (limit 155) | 11.2 | 6.78 to 14.5 |
| p_r2 | pmos | 2 / 0.5 | 1 : 2 | 5.6 | +0.009 to +0.009 | 509 (limit 268) | 2.9 | 1.62 to 3.48 |
| p_r4 | pmos | 2 / 0.5 | 2 : 8 | 11.2 | +0.011 to +0.011 | 127 (limit 67) | 1.95 | 1.05 to 2.25 |
| p_large_r8_nodummy | pmos, no dummies | 5 / 2 | 1 : 8 | 3.5 | -0.022 to -0.016 | 484 (limit 107) | 0.7 | 0.445 to 0.953 |
| p_long | pmos | 1 / 8 | 2 : 2 | 0.35 | -0.017 to -0.004 | 9.53e+04 (limit 8570) | 0.816 | 0.486 to 1.04 |
| n_draw | nmos | 6.755 / 0.31 | 2 : 10 | 174 | +0.129 to +0.131 | 1.51 (limit 1.15) | 2.12 | 1.36 to 2.91 |
| n_rated | nmos | 10 / 1 | 2 : 8 | 800 | +0.156 to +0.161 | 1.43 (limit 0.312) | 0.417 | 0.268 to 0.574 |
| n_ring | nmos, substrate ring | 2 / 0.5 | 2 : 4 | 32 | +0.025 to +0.025 | 22.6 (limit 15.6) | 3.07 | 2.24 to 4.8 |
| p_ring_substrate | pmos, substrate ring | 2 / 0.5 | 1 : 2 | 5.6 | +0.009 to +0.009 | 509 (limit 268) | 2.9 | 1.62 to 3.48 |
| p_ring_nwell | pmos, nwell ring | 1 / 1 | 2 : 2 | 2.8 | -0.002 to -0.001 | 3.23e+03 (limit 1070) | 2.32 | 1.37 to 2.94 |

Before the diode join moved to the reference drains, a sign-off run of the earlier
drawing gave n_draw a ratio error of +0.54 % to +0.58 % and n_wide +0.30 % to +0.32 %. The crossings of
the table's supplies and passive corners are on the crossings page.

## mirror_cascode

A 1:N current mirror of sg13_lv_nmos or sg13_lv_pmos with a cascode device on each side,
drawn in two rows. The lower row is the simple mirror's row, MR and MO in the same
palindrome with end dummies. The upper row holds the cascodes MCR and MCO in the same
order, drawn as the lower row's mirror image so that both rows' gate buses face each
other and each row's tie is on the outer side. A run of units of one side shares its
sources in the upper row, and a diffusion break stands where the side changes.

    units 2, ratio 1:   upper  DUML2 ‖ C C ‖ D D D D ‖ C C ‖ DUMR2
                        lower  DUML  | R R | O O | O O | R R | DUMR
    (each letter is a finger; R = MR, O = MO, C = MCR, D = MCO; | is a shared source on
    the rail, ‖ a diffusion break)

Two forms are drawn. In the low-voltage form (`form = "low_voltage"`) the cascode gates
are the port VB, and both mirror gates join IN, the reference cascode's drain, so the
output holds down to about two saturation voltages from the rail. In the stacked form
(`form = "stacked"`) the reference side is two diode-connected devices in series: the
mirror gates join NR and the cascode gates join IN, so the cell needs no bias.

| device | low-voltage form (d, g, s) | stacked form (d, g, s) |
|---|---|---|
| MR | NR, IN, rail | NR, NR, rail |
| MO | NO, IN, rail | NO, NR, rail |
| MCR | IN, VB, NR | IN, IN, NR |
| MCO | OUT, VB, NO | OUT, IN, NO |

NR and NO are internal nets without a label. Metal1 columns at the sides join each net
that both rows hold: the rails innermost (VSS on both sides for nmos, VDD on the left and
VSS on the right for pmos), then NR and, in the low-voltage form, IN on the left and NO
on the right. Each column and each join is rated for its current, with two Via1 cuts
at least.

### Ports

| port | direction | layer | net |
|---|---|---|---|
| IN | in | Metal2 | reference current in, the reference cascode's drain |
| OUT | out | Metal2 | output cascode's drain |
| VB | in | Metal2 | low-voltage form only: the cascode gates |
| VDD | power | Metal1 | pmos only: sources and n-well ties |
| VSS | ground | Metal1 | nmos sources and substrate ties; pmos substrate ties |

### Parameters

| parameter | default | range |
|---|---|---|
| type, w, l, units, ratio, dummies, current, ring | as mirror_simple | as mirror_simple |
| cascode_w | 1.0 um | 0.3 um to 10 um per finger of MCR and MCO |
| cascode_l | 0.5 um | 0.13 um to 10 um |
| form | low_voltage | low_voltage or stacked |

### Benches and limits

Every limit below is the project's own, held at every corner after Magic RC extraction.
The reference current is the simple mirror's (the cell's `current`, or 2 uA (nmos) and
0.7 uA (pmos) per square of MR). In the low-voltage form VB follows V(IN) 0.2 V further
from the rail, which holds the mirror drains about 0.17 V from it. The middle of the
swing is halfway from V(IN) to the far rail.

| row | bench | limit | reason |
|---|---|---|---|
| ratio error | I_ref into IN; OUT held at V(IN) | within 0.5 % | As the simple mirror's: the cascode holds the mirror drains at one voltage, so only wiring and leakage remain. |
| r_out | AC at 1 Hz on OUT at the middle of the swing | at least 10 x the simple mirror's least r_out at the same current | The cascode multiplies the mirror's r_o by its gain gm r_o, 15 or more at the sweep's lengths. |
| compliance | OUT swept rail to rail in 0.5 % steps of VDD beside a copy at the middle of the swing; the least voltage from the rail where I_out reaches 99 % of the middle's | the hand figure plus 0.1 V; 0.35 V for the low-voltage typical case, at every corner | The hand figure, from operating points at tt and ss, is the knee (the mirror drain plus 0.15 V, where a cascode with a fixed gate carries 99 %), or the point where the r_out slope from the middle of the swing at 1.26 V alone costs 1 %, whichever is farther. The 0.1 V covers the corners' spread of a gate voltage and the hand figure's error. |
| ratio sigma | OUT held as for the ratio error, 40 fixed-seed mismatch samples at tt, one deck per case | the Pelgrom figure of MR and MO times 0.646 to 1.384 | As the simple mirror's. |


### Measured figures

From the primitives sign-off run of 25 December 2026 (parasitics "rc", five process
corners at 1.2 V and 27 C); ratio error and compliance over the five corners, r_out the
least of them.

| case | type, w / l, cascode w / l (um) | units : output | ratio error (%) | r_out least (MOhm) | r_out limit (MOhm) | compliance (V) | compliance limit (V) | ratio sigma (%) | sigma limit (%) |
|---|---|---|---|---|---|---|---|---|---|
| n_lv_typical | nmos, 2 / 2, 2 / 1 | 2 : 2 | -0.002 to -0.001 | 7.61 | 1.25 | 0.292 to 0.317 | 0.35 | 1.93 | 1.34 to 2.87 |
| n_lv_short | nmos, 1 / 0.5, 1 / 0.5 | 2 : 2 | -0.021 to -0.020 | 2.21 | 0.625 | 0.468 to 0.518 | 0.6 | 4.31 | 3.63 to 7.77 |
| n_st_typical | nmos, 2 / 2, 2 / 1 | 2 : 2 | -0.002 to -0.002 | 9.15 | 1.25 | 0.372 to 0.451 | 0.624 | 1.77 | 1.34 to 2.87 |
| n_lv_min | nmos, 0.3 / 0.13, 0.3 / 0.13 | 2 : 2 | -0.066 to -0.065 | 0.961 | 0.541 | 0.713 to 0.759 | 0.878 | 12.3 | 10.6 to 22.8 |
| n_st_min | nmos, 0.3 / 0.13, 0.3 / 0.13 | 2 : 2 | -0.065 to -0.064 | 1.62 | 0.541 | 0.897 to 0.991 | 1.07 | 14.3 | 10.6 to 22.8 |
| n_lv_r2 | nmos, 1 / 0.5, 1 / 0.5 | 1 : 2 | +0.015 to +0.015 | 2.21 | 0.625 | 0.468 to 0.518 | 0.6 | 5.35 | 4.44 to 9.52 |
| n_st_r4_nodummy | nmos, 2 / 1, 2 / 0.5, no dummies | 1 : 4 | -0.022 to -0.020 | 1.55 | 0.312 | 0.509 to 0.597 | 0.65 | 3.52 | 2.1 to 4.49 |
| n_lv_large | nmos, 5 / 2, 5 / 1 | 2 : 4 | -0.007 to -0.007 | 1.5 | 0.25 | 0.292 to 0.316 | 0.458 | 1.03 | 0.738 to 1.58 |
| n_lv_bias | nmos, 2 / 1, 2 / 0.5 | 2 : 2 | -0.004 to -0.004 | 4.3 | 1.25 | 0.431 to 0.484 | 0.56 | 3.24 | 2.35 to 5.03 |
| p_lv_typical | pmos, 2 / 0.5, 2 / 0.5 | 2 : 2 | -0.007 to -0.006 | 17.9 | 2.68 | 0.276 to 0.283 | 0.427 | 1.71 | 1.28 to 2.74 |
| p_st_r2 | pmos, 2 / 0.5, 2 / 0.5 | 1 : 2 | +0.008 to +0.009 | 64.8 | 2.68 | 0.430 to 0.509 | 0.774 | 2.47 | 1.62 to 3.48 |
| p_lv_r4 | pmos, 1 / 1, 1 / 0.5 | 2 : 8 | -0.003 to -0.002 | 46.1 | 2.68 | 0.230 to 0.234 | 0.452 | 1.67 | 1.09 to 2.33 |
| p_st_large_nodummy | pmos, 5 / 2, 5 / 1, no dummies | 2 : 2 | -0.000 to +0.002 | 490 | 4.29 | 0.321 to 0.382 | 0.759 | 0.458 | 0.419 to 0.899 |
| n_lv_ring | nmos, 1 / 0.5, 1 / 0.5, substrate ring | 2 : 2 | -0.023 to -0.023 | 2.21 | 0.625 | 0.468 to 0.518 | 0.6 | 4.31 | 3.63 to 7.77 |
| p_lv_ring_nwell | pmos, 2 / 0.5, 2 / 0.5, nwell ring | 2 : 2 | -0.007 to -0.006 | 17.9 | 2.68 | 0.276 to 0.283 | 0.427 | 1.71 | 1.33 to 2.84 |
| p_st_ring_substrate | pmos, 2 / 0.5, 2 / 0.5, substrate ring | 1 : 2 | +0.008 to +0.009 | 64.8 | 2.68 | 0.430 to 0.509 | 0.774 | 2.47 | 1.62 to 3.48 |

The hand figure for the r_out of n_lv_typical from its operating point at tt, (gm + gmb +
gds_c) / (gds_c gds_m) + 1 / gds_m, is 7.71 MOhm against the bench's 7.70 MOhm (tests/test_cascode_bench.py).
The crossings' figures are on the crossings page.

## mirror_regcascode

A 1:N mirror whose output cascode's gate is driven by a local amplifier MA that senses
the output mirror device's drain, so the output resistance rises by the amplifier's gain
(the regulated cascode of the Rincon survey, section II.III). The reference MR is
diode-connected on IN. MA's load current comes in through the port IBIAS, so the block
that uses the cell chooses its bias. Three rows are drawn: the mirror row (MR and MO in
the simple mirror's palindrome), the output cascode row (MCO alone, its units sharing
their sources) drawn as a mirror image above it, and the amplifier row (MA of two
fingers with end dummies) on top.

| device | d | g | s |
|---|---|---|---|
| MR | IN | IN | rail |
| MO | NO | IN | rail |
| MCO | OUT | IBIAS | NO |
| MA | IBIAS | NO | rail |

MA holds NO at its own gate-source voltage. When that equals V(IN), the mirror's two
drains sit at one voltage and the ratio is the devices' alone. The bench therefore feeds
IBIAS with the current that puts V(NO) within 1 mV of V(IN) at tt, found by a search from
the reference's current density in MA's two fingers. The cell is rated for that density.

### Ports

| port | direction | layer | net |
|---|---|---|---|
| IN | in | Metal2 | reference current in |
| OUT | out | Metal2 | output cascode's drain |
| IBIAS | in | Metal2 | the amplifier's load current, the output cascode's gate |
| VDD | power | Metal1 | pmos only: sources and n-well ties |
| VSS | ground | Metal1 | nmos sources and substrate ties; pmos substrate ties |

### Parameters

| parameter | default | range |
|---|---|---|
| type, w, l, units, ratio, dummies, current, ring | as mirror_simple | as mirror_simple |
| cascode_w, cascode_l | 1.0 um, 0.5 um | as w and l, for MCO |
| amplifier_w, amplifier_l | 1.0 um, 0.5 um | as w and l, for MA's two fingers |

### Benches and limits

Every limit below is the project's own, held at every corner after Magic RC extraction.
The reference current is the simple mirror's (the cell's `current`, or 2 uA (nmos) and
0.7 uA (pmos) per square of MR). In the low-voltage form VB follows V(IN) 0.2 V further
from the rail, which holds the mirror drains about 0.17 V from it. The middle of the
swing is halfway from V(IN) to the far rail.

| row | bench | limit | reason |
|---|---|---|---|
| ratio error | I_ref into IN; OUT held at V(IN) (regulated form: at the middle of the swing, since the amplifier holds the mirror drain at V(IN)) | within 0.5 % | As the simple mirror's: the cascode holds the mirror drains at one voltage, so only wiring and leakage remain. |
| r_out | AC at 1 Hz on OUT at the middle of the swing | at least 100 x the simple mirror's least r_out at the same current | The amplifier multiplies the cascode's r_out once more by its own gain, 10 or more. |
| compliance | OUT swept rail to rail in 0.5 % steps of VDD beside a copy at the middle of the swing; the least voltage from the rail where I_out reaches 99 % of the middle's | the hand figure plus 0.1 V | The hand figure, from operating points at tt and ss, is the knee (the mirror drain itself, since the amplifier drives its cascode's gate towards the far rail), or the point where the r_out slope from the middle of the swing at 1.26 V alone costs 1 %, whichever is farther. The 0.1 V covers the corners' spread of a gate voltage and the hand figure's error. |
| ratio sigma | OUT held as for the ratio error, 40 fixed-seed mismatch samples at tt, one deck per case | the Pelgrom figure of MR and MO times 0.646 to 1.384 | As the simple mirror's. |
| overshoot | I_ref steps by 10 % in 1 ns; OUT drives 1 pF and returns to 2/3 VDD (nmos) or 1/3 VDD (pmos) through 10 kOhm; the cell's own output current is read over 1 us | 10 % at most | The amplifier and the cascode close a loop; 10 % overshoot is a phase margin of about 60 deg. |


### Measured figures

From the primitives sign-off run of 25 December 2026 (parasitics "rc", five process
corners at 1.2 V and 27 C); ratio error and compliance over the five corners, r_out the
least of them.

| case | type, w / l, cascode w / l (um) | units : output | ratio error (%) | r_out least (MOhm) | r_out limit (MOhm) | compliance (V) | compliance limit (V) | ratio sigma (%) | sigma limit (%) | overshoot, worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| n_typical | nmos, 1 / 0.5, 1 / 0.5 | 2 : 2 | -0.080 to +0.064 | 64.1 | 6.25 | 0.330 to 0.430 | 0.539 | 5.73 | 3.63 to 7.77 | 3.6 |
| n_min | nmos, 0.3 / 0.13, 0.3 / 0.13 | 2 : 2 | -0.079 to -0.009 | 26.3 | 5.41 | 0.530 to 0.655 | 0.761 | 16.3 | 10.6 to 22.8 | 5.7 |
| n_r2 | nmos, 1 / 0.5, 1 / 0.5 | 1 : 2 | -0.051 to +0.094 | 64 | 6.25 | 0.330 to 0.430 | 0.539 | 6.62 | 4.44 to 9.52 | 1.7 |
| n_r4_nodummy | nmos, 2 / 1, 2 / 0.5, no dummies | 1 : 4 | -0.081 to +0.039 | 39.2 | 3.12 | 0.291 to 0.377 | 0.491 | 2.85 | 2.1 to 4.49 | 0.00058 |
| n_large | nmos, 5 / 2, 5 / 1 | 2 : 4 | -0.031 to +0.051 | 54 | 2.5 | 0.261 to 0.334 | 0.45 | 0.97 | 0.738 to 1.58 | 0.038 |
| p_typical | pmos, 2 / 0.5, 2 / 0.5 | 2 : 2 | -0.000 to -0.000 | 5e+03 | 26.8 | 0.394 to 0.464 | 0.623 | 1.72 | 1.33 to 2.84 | 7.4 |
| p_r2 | pmos, 2 / 0.5, 2 / 0.5 | 1 : 2 | +0.006 to +0.006 | 4.99e+03 | 26.8 | 0.394 to 0.464 | 0.623 | 2.26 | 1.62 to 3.48 | 2.5 |
| p_r4 | pmos, 1 / 1, 1 / 0.5 | 2 : 8 | +0.002 to +0.003 | 1.47e+04 | 26.8 | 0.373 to 0.413 | 0.607 | 1.27 | 1.09 to 2.33 | 2.2e-05 |
| p_large_nodummy | pmos, 5 / 2, 5 / 1, no dummies | 2 : 2 | +0.010 to +0.011 | 2.94e+04 | 42.9 | 0.404 to 0.433 | 0.608 | 0.531 | 0.419 to 0.899 | 2.7 |
| n_ring | nmos, 1 / 0.5, 1 / 0.5, substrate ring | 2 : 2 | -0.084 to +0.059 | 64.1 | 6.25 | 0.330 to 0.430 | 0.539 | 5.73 | 3.63 to 7.77 | 3.6 |
| p_ring_nwell | pmos, 2 / 0.5, 2 / 0.5, nwell ring | 2 : 2 | -0.000 to -0.000 | 5e+03 | 26.8 | 0.394 to 0.464 | 0.623 | 1.72 | 1.33 to 2.84 | 7.4 |

The searched bias is 9.9 uA for n_typical against 8 uA at the reference's density, and
5.9 uA against 5.6 uA for p_typical. The hand figure for the r_out of n_typical, the cascode's
r_out times 1 + gm_a / gds_a, is 81.7 MOhm against the bench's 67.9 MOhm at tt.

## pair_interdigitated

A matched pair of sg13_lv_nmos or sg13_lv_pmos, devices MA and MB, with one common
source S, drawn in one row. Its usual use is a differential pair. Each device has
`2 x units` fingers. The row is cut into Activ islands of four fingers, ABBA and BAAB in
turn, and a one-row pair with an odd unit count takes an AB and a BA island after the
first one. Every source region lies between one A finger and one B finger, each device
has as many drain regions at an island's end as inside one, and the row ends on a drain
of each device.

    units 1:   DUML ‖ A B ‖ DUMC ‖ B A ‖ DUMR
    units 2:   DUML ‖ A B B A ‖ B A A B ‖ DUMR
    units 3:   DUML ‖ A B B A ‖ A B ‖ B A ‖ B A A B ‖ DUMR
    (each letter is a finger; ‖ is a diffusion break)

The two sides of the row are mirror images. A's gate heads lie above the row and B's
below it. GA's bus is the first above the row and GB's the first below, at the same
distance. DB's drains rise in Metal1 under the GA bus to the DB bus, and DA's fall under
the GB bus to the DA bus, each as far from the row as the other. S stays in the row: its
strips take their Via1 cuts at the row's middle and join a Metal2 bus that runs over the
row. A tie strip runs above and below, the two joined at the row's ends, so no point of
the row lies farther than half the row's height plus its buses from a tie.

Every dummy stands on an island of its own, with its gate and both diffusions on the
bulk, so no voltage lies across it and it carries no current. With one unit a dummy
island also stands between the AB and BA islands, so that each device's drains face a
dummy strip at a break. Without end dummies a Metal1 rail column takes the place of each
end dummy's inner strip.

### Ports

| port | direction | layer | net |
|---|---|---|---|
| GA, GB | in | Metal2 | gates of MA and MB |
| DA, DB | out | Metal2 | drains of MA and MB |
| S | inout | Metal2 | common source, on the bus over the row |
| VDD | power | Metal1 | pmos only: n-well ties (bulk) |
| VSS | ground | Metal1 | nmos bulk ties; pmos substrate tie |

### Parameters

| parameter | default | range |
|---|---|---|
| type | nmos | nmos or pmos |
| w | 1.0 um | 0.3 um to 10 um per finger, on the 5 nm grid |
| l | 0.5 um | 0.13 um to 10 um |
| units | 2 | 1 to 16 |
| dummies | true | one end dummy each side, on an island of its own, every terminal on the bulk |
| current | 0 uA | drain current of each device the cell is rated for; 0 takes 2 uA (nmos) or 0.7 uA (pmos) per square |
| ring | none | an enclosing guard ring: none, substrate (tied to VSS) or nwell (pmos only, tied to VDD) |

S carries twice the rated current. A break widens where the strips beside it are rated
wider, so that they keep M1.b (M1.e beside a strip wider than 0.3 um). A set whose buses
push the ties beyond LU.b (nmos) or LU.a (pmos) of the row's middle is refused, naming
`current`.

### Benches and limits

Every limit below is the project's own, held at every corner after Magic RC extraction.

| row | bench | limit | reason |
|---|---|---|---|
| offset | ideal tail of 2 I from S; both drains held at VDD/2 + 0.35 V (nmos) or VDD/2 - 0.35 V (pmos); GA at VDD/2 + 0.25 V (nmos) or VDD/2 - 0.25 V (pmos); a servo drives GB until I(DA) = I(DB) | within 10 % of the case's Pelgrom sigma | A pair drawn right has only the IR drop of its wiring that its placement does not cancel. 10 % of sigma raises the failures of a +-3 sigma offset budget from 0.270 % to 0.284 %. A finger of A on DB or GB, or a source region left off, shifts the current share by 1 / (2 units) or more, an offset of 5 to 70 sigma over the sweep. |
| offset sigma | the same bench, 40 fixed-seed mismatch samples at tt, one deck per case | the Pelgrom figure times 0.646 to 1.384 | The chi-square bound of a sample sigma of 40 samples at 1 in 1000, two-sided. |
| drain capacitance | gates at the common mode, S held at AC ground under its tail, both drains at one voltage and one of them driven by 1 V AC at 1 MHz; C = -Im(I) / omega | C(DA) / C(DB) - 1 within 2 % | Over the sweep a pair drawn as mirror images reads under 1.2 % (pair_centroid_p_min). A drain beside a rail strip that the other drain lacks read 3 % to 26 %, and the first bus order 47 %. |

The servo's gate step is `V(GA) +- 0.3 V x tanh(1000 / 0.3 x (I(DA) - I(DB)) / I)`: a slope
of 1000 V per unit of relative imbalance, which leaves 1 / (1000 gm/Id) of the offset
unread. Its bound of 0.3 V keeps the gate off a false solution a few volts past the rail,
where gate-induced drain leakage turns the device back on. The drains sit 0.1 V beyond
the gate, so every device is in saturation at every corner, and S stays at least 0.17 V
from a rail at 1.2 V.

The Pelgrom figure of the pair is

    sigma(Vos) = sqrt(2) x sqrt(A_VT^2 + (A_beta / (gm/Id))^2) / sqrt(W L),

with W = 2 units x w the whole width of one device, A_VT and A_beta from the kit's
mismatch library, and gm/Id of MA at the bench's bias on the kit's tt models. The kit
draws delvto and factuo per instance with sigma A / sqrt(w l m), so each device carries
A_VT / sqrt(W L) of threshold and A_beta / sqrt(W L) of relative current. Its dw (4 nm)
and dl (2 nm) are drawn once per instance and are left out, which costs a few % at
l = 0.13 um. The sigma rows characterise the kit's model at the pair's area; the
placement checker proves the layout's matching.

### Measured figures

From the primitives sign-off run of 25 December 2026 (parasitics "rc", five process
corners at 1.2 V and 27 C); offset and capacitance over the five corners.

| case | type | w / l (um) | units | I each (uA) | offset (uV) | offset limit (uV) | offset sigma (mV) | sigma limit (mV) | C(DA) / C(DB) - 1 (%) |
|---|---|---|---|---|---|---|---|---|---|
| n_min | nmos | 0.3 / 0.13 | 1 | 9.23 | -0.0381 to -0.032 | ±1990 | 19.9 | 12.8 to 27.5 | +0.0363 to +0.0364 |
| n_typical | nmos | 1 / 0.5 | 2 | 16 | -4.3e-05 to +1.6e-06 | ±392 | 4.32 | 2.53 to 5.42 | +0.0142 to +0.0143 |
| n_u4 | nmos | 2 / 0.5 | 4 | 64 | +2.7e-04 to +2.9e-04 | ±196 | 1.59 | 1.27 to 2.71 | +6.8e-03 to +7.0e-03 |
| n_large | nmos | 5 / 2 | 2 | 20 | +7.0e-04 to +7.4e-04 | ±87.5 | 0.802 | 0.565 to 1.21 | +7.3e-03 to +7.4e-03 |
| n_wide_nodummy | nmos, no dummies | 10 / 1 | 2 | 80 | +0.0103 to +0.0109 | ±87.5 | 1.05 | 0.566 to 1.21 | +2.4e-05 to +2.6e-05 |
| n_u1_nodummy | nmos, no dummies | 1 / 0.5 | 1 | 8 | -0.0461 to -0.0425 | ±554 | 5.05 | 3.58 to 7.67 | -0.275 to -0.271 |
| p_min | pmos | 0.3 / 0.13 | 1 | 3.23 | +0.0117 to +0.0126 | ±1120 | 12.2 | 7.25 to 15.5 | +0.336 to +0.338 |
| p_typical | pmos | 2 / 0.5 | 2 | 11.2 | -3.9e-05 to +8.5e-06 | ±157 | 1.74 | 1.01 to 2.17 | +0.188 to +0.191 |
| p_u4 | pmos | 1 / 1 | 4 | 5.6 | -1.9e-05 to -1.2e-06 | ±111 | 0.958 | 0.715 to 1.53 | +0.301 to +0.304 |
| p_long | pmos | 1 / 8 | 2 | 0.35 | -6.8e-04 to +1.4e-03 | ±55.3 | 0.65 | 0.357 to 0.766 | +0.495 to +0.497 |
| p_large_nodummy | pmos, no dummies | 5 / 2 | 4 | 14 | -3.3e-05 to -2.8e-05 | ±35 | 0.373 | 0.226 to 0.485 | +0.152 to +0.155 |
| n_u3 | nmos | 1 / 0.5 | 3 | 24 | -0.0767 to -0.0708 | ±320 | 2.93 | 2.07 to 4.43 | +0.0112 to +0.0113 |
| n_ring | nmos, substrate ring | 1 / 0.5 | 2 | 16 | -4.3e-05 to +3.7e-05 | ±392 | 4.32 | 2.53 to 5.42 | +0.119 to +0.12 |
| p_ring_nwell | pmos, nwell ring | 2 / 0.5 | 2 | 11.2 | -4.3e-05 to +5.2e-05 | ±157 | 1.74 | 1.01 to 2.17 | +0.135 to +0.137 |
| p_ring_substrate | pmos, substrate ring | 1 / 1 | 2 | 2.8 | -2.2e-05 to +5.6e-05 | ±157 | 1.6 | 1.01 to 2.17 | +0.241 to +0.243 |
| n_bias_w10 | nmos | 10 / 2 | 1 | 5 | -0.0597 to -0.0576 | ±87.3 | 0.761 | 0.564 to 1.21 | +0.013 to +0.0134 |
| n_bias_w5 | nmos | 5 / 2 | 2 | 5 | +1.6e-04 to +2.7e-04 | ±87.4 | 0.796 | 0.564 to 1.21 | +7.3e-03 to +7.4e-03 |
| p_bias_w10 | pmos | 10 / 2 | 1 | 5 | +5.3e-03 to +6.2e-03 | ±49.5 | 0.436 | 0.319 to 0.685 | +0.141 to +0.145 |
| p_bias_w5 | pmos | 5 / 2 | 2 | 5 | -4.9e-05 to +2.5e-05 | ±49.4 | 0.463 | 0.319 to 0.684 | +0.187 to +0.19 |

Before this drawing the end dummies shared DA's diffusion and leaked into it: a probe
of nmos, w 10, l 2, one unit at 5 uA read +102.5 uV at tt and +326 uV at ff against
87 uV, and n_large read up to +42 uV. In n_typical DA had three drain regions to DB's
two, and the DB strips ran under the DA bus: C(DA) was 4.95 fF against C(DB) 3.38 fF.
The bias cases at 5 uA a device now read under 0.1 uV and the capacitances agree within
0.5 %.

## pair_centroid

The same pair drawn over two rows for a common centroid in x and in y. The lower row
holds half of each device's units and the upper row the other half with A and B
swapped. The upper row is the lower row's mirror image about the gap between them, so
both rows' gate buses face each other, and the upper row's buses come in the swapped
order, so any wiring that both rows share equally cancels between A and B. Metal1
columns at the sides join each net of the two rows: GA, S, DA and the bulk tie on the
left, GB, S, DB and VSS on the right, so each drain's column has a rail column beyond it.
S is joined by a column on each side and its port is a Metal2 pad on the left column at
the rows' mirror line, so both rows see the same source wiring. Each row's end dummies
(DUML and DUMR below, DUML2 and DUMR2 above) stand on islands of their own with every
terminal on the bulk.

    units 1:   upper  DUML2 ‖ B A ‖ DUMR2
               lower  DUML  ‖ A B ‖ DUMR
    units 4:   upper  DUML2 ‖ BB AA AA BB ‖ DUMR2
               lower  DUML  ‖ AA BB BB AA ‖ DUMR

Ports, parameters, benches and limits are those of pair_interdigitated, except that
`units` must be 1 or even, since each row holds half of each device's units, and each
row has one tie, on its outer side. With the S port on the lower row's bus, an earlier
drawing gave n_u4 a systematic offset of -19 uV and n_wide_nodummy -37 uV. Before the VSS
column joined the right side of an nmos pair, DA alone had a rail column beside it and
C(DA) read 3 % to 10 % above C(DB).

### Measured figures

From the same sign-off run.

| case | type | w / l (um) | units | I each (uA) | offset (uV) | offset limit (uV) | offset sigma (mV) | sigma limit (mV) | C(DA) / C(DB) - 1 (%) |
|---|---|---|---|---|---|---|---|---|---|
| n_min | nmos | 0.3 / 0.13 | 1 | 9.23 | -4.2e-06 to +3.8e-05 | ±1990 | 20.7 | 12.8 to 27.5 | +0.0648 to +0.0649 |
| n_typical | nmos | 1 / 0.5 | 2 | 16 | -3.8e-04 to -3.3e-04 | ±392 | 3.82 | 2.53 to 5.42 | +0.0416 to +0.0417 |
| n_u4 | nmos | 2 / 0.5 | 4 | 64 | -0.367 to -0.341 | ±196 | 2.04 | 1.27 to 2.71 | +0.0314 to +0.0324 |
| n_large | nmos | 5 / 2 | 2 | 20 | -2.4e-04 to -1.7e-04 | ±87.5 | 0.893 | 0.565 to 1.21 | +0.0184 to +0.0186 |
| n_wide_nodummy | nmos, no dummies | 10 / 1 | 2 | 80 | -9.0e-03 to -8.1e-03 | ±87.5 | 0.877 | 0.566 to 1.21 | +0.0182 to +0.0184 |
| n_u1_nodummy | nmos, no dummies | 1 / 0.5 | 1 | 8 | +2.4e-06 to +3.0e-05 | ±554 | 6.14 | 3.58 to 7.67 | +0.204 to +0.206 |
| p_min | pmos | 0.3 / 0.13 | 1 | 3.23 | -4.5e-05 to +1.4e-05 | ±1120 | 11.5 | 7.25 to 15.5 | +1.1 to +1.1 |
| p_typical | pmos | 2 / 0.5 | 2 | 11.2 | -3.7e-04 to -3.6e-04 | ±157 | 1.47 | 1.01 to 2.17 | +0.579 to +0.582 |
| p_u4 | pmos | 1 / 1 | 4 | 5.6 | +5.5e-03 to +6.4e-03 | ±111 | 1.11 | 0.715 to 1.53 | +0.405 to +0.407 |
| p_long | pmos | 1 / 8 | 2 | 0.35 | +1.7e-06 to +2.1e-05 | ±55.3 | 0.577 | 0.357 to 0.766 | +0.19 to +0.191 |
| p_large_nodummy | pmos, no dummies | 5 / 2 | 4 | 14 | +0.0163 to +0.019 | ±35 | 0.363 | 0.226 to 0.485 | +0.195 to +0.196 |
| n_ring | nmos, substrate ring | 1 / 0.5 | 2 | 16 | -3.8e-04 to -3.5e-04 | ±392 | 3.82 | 2.53 to 5.42 | -0.027 to -0.027 |
| p_ring_nwell | pmos, nwell ring | 2 / 0.5 | 2 | 11.2 | -3.7e-04 to -3.6e-04 | ±157 | 1.47 | 1.01 to 2.17 | +0.577 to +0.58 |
| p_ring_substrate | pmos, substrate ring | 1 / 1 | 2 | 2.8 | +9.4e-05 to +1.2e-04 | ±157 | 1.37 | 1.01 to 2.17 | +0.612 to +0.614 |
| n_bias_w10 | nmos | 10 / 2 | 1 | 5 | -9.4e-06 to +2.1e-06 | ±87.3 | 0.843 | 0.564 to 1.21 | +0.0141 to +0.0144 |
| n_bias_w5 | nmos | 5 / 2 | 2 | 5 | -1.7e-04 to -1.5e-04 | ±87.4 | 0.892 | 0.564 to 1.21 | +0.0166 to +0.0167 |
| p_bias_w10 | pmos | 10 / 2 | 1 | 5 | -6.0e-06 to +4.0e-06 | ±49.5 | 0.535 | 0.319 to 0.685 | +0.244 to +0.249 |
| p_bias_w5 | pmos | 5 / 2 | 2 | 5 | +2.6e-04 to +2.7e-04 | ±49.4 | 0.512 | 0.319 to 0.684 | +0.284 to +0.285 |

## Kit devices

The kit's npn13G2, rppd and cap_cmim are drawn by the kit's own PCells (library SG13_dev),
which run only inside the KLayout binary. henlay asks for each variant it needs, a device
and its parameters, and `henlay.kit` makes every variant a build lacks in one KLayout
process (`klayout -zz` with the kit on KLAYOUT_PATH; a start costs about 3 s) and writes
it to `build/kit/NAME.gds` as one cell named for its device and parameters, for example
`npn13G2__Nx_2__le_0p9u__we_0p07u`. A later build reads the file and starts no process.
The drawers copy the variant's cell into their layout once and place it as an instance.
Nothing of `build/kit` is committed.

| case | what happens |
|---|---|
| a variant already in `build/kit` | read from the file |
| a missing variant | made with every other missing one in one KLayout process |
| KLayout not on PATH, or no KLayout set-up of the kit under PDK_ROOT | the build fails, naming it |
| KLayout exits with an error | the build fails with the last lines of its log (`build/kit/export.log`) |
| a file missing, empty or holding a cell of another name | the build fails, naming the file, and the file is removed |
| an npn13G2 with Nx outside 1 to 10, or le and we other than 0.9 um and 0.07 um | refused, naming the parameter: the PCell takes 1 to 10 emitters, and the kit's LVS extracts only a 0.07 um by 0.9 um emitter |
| an rppd under the kit's least w, l or ps (0.5, 0.5 and 0.18 um) or off the 5 nm grid | refused, naming the parameter |
| an rppd with an even number of bends and ps of 0.4 um or more | refused, naming b: the PCell draws that set broken |
| a bent rppd with l under w | refused, naming l: the PCell draws its segments overlapping (probed with b = 2 and 3, l = 0.5 um, w = 1 and 2 um) |

## npn_pair

A matched pair of npn13G2 devices A and B, each side 2 x `units` devices of `nx` emitters,
in one row of ABBA groups with a dummy device at each end. Every device keeps the tie
ring its PCell draws; henlay puts contacts and Metal1 on it, and neighbouring devices
share a ring side, so each device stands in its own substrate tie on VSS. The pins rise
in Metal3 risers, collector, emitter and base each in a column of its own where a riser
passes another pin, to Metal2 buses over and under the row. A dummy's collector, base
and emitter are strapped to its ring in Metal1, so it never conducts.

    units 1:   DUM ‖ A ‖ B ‖ B ‖ A ‖ DUM        (each letter an npn13G2 of nx emitters)

Two forms are drawn. The shared-emitter form is a differential pair: one Metal2 strip
joins the emitter pins of every live device. The shared-base form is the op-amp's
common-base folding pair: A's emitter bus is the first over the row and B's the first
under it, at equal distances.

| form | over the row, nearest first | under the row, nearest first | joined in the row |
|---|---|---|---|
| shared_emitter | CA, CB | BB, BA | E |
| shared_base | EA, CA, CB | EB, B | |

### Ports

| port | direction | layer | form |
|---|---|---|---|
| CA, CB | out | Metal2 | both: collectors |
| BA, BB | in | Metal2 | shared_emitter: bases |
| E | inout | Metal2 | shared_emitter: emitters |
| EA, EB | in | Metal2 | shared_base: emitters |
| B | in | Metal2 | shared_base: bases |
| VSS | ground | Metal1 | the device rings (substrate) |

### Parameters

| parameter | default | range |
|---|---|---|
| nx | 1 | 1 to 10 emitters a device |
| units | 1 | 1 to 8 ABBA groups |
| form | shared_emitter | shared_emitter or shared_base |
| dummies | true | one dummy device at each end |
| current | 0 uA | collector current of each side; 0 takes 10 uA an emitter |
| ring | none | none or substrate (an enclosing ring tied to VSS) |

A device may carry 3 mA a um2 of emitter (the PCell's Iarea), 0.189 mA an emitter; a set
past it is refused, naming `current`. Risers, buses and cut counts are rated from the
kit's DC limits as on the MOS cells.

### Benches and limits

The npn rows run at tt and at the HBT corners hbt_bcs and hbt_wcs (MOS tt), since the cell
holds no MOS device, on netlists extracted with parasitics "c": Magic's resistance
extraction can fail on a cell without MOS devices. The systematic rows therefore see the
wiring's capacitance and not its resistance, and read zero; the placement checker proves
the layout's matching. Every limit is the project's own.

| row | bench | limit | reason |
|---|---|---|---|
| offset | shared emitter: both bases at 0.9 V, an ideal tail of 2 I, collectors held at VDD, offset kT/q ln(I_A / I_B); shared base: base at 0.8 V, each emitter pulled by I, offset V(EA) - V(EB); currents held to 1 ppm | within 10 % of the hand sigma | As the MOS pairs': 10 % of sigma raises the failures of a 3 sigma budget from 0.270 % to 0.284 %. |
| offset sigma | the same bench, 40 fixed-seed samples of the kit's HBT mismatch library at tt | sqrt(2) kT/q x 10 % / sqrt(2 units), times 0.646 to 1.384 | The library draws an area factor of sigma 10 % for each instance whatever its Nx; each side averages its 2 x units instances. The chi-square bound of 40 samples at 1 in 1000. |

### Measured figures

From the primitives sign-off run of 25 December 2026; offset over tt, hbt_bcs and
hbt_wcs.

| case | form | nx | devices a side | current a side (uA) | offset (uV) | offset limit (uV) | offset sigma (mV) | sigma limit (mV) |
|---|---|---|---|---|---|---|---|---|
| se_nx1 | shared_emitter | 1 | 2 | 20 | -8.98e-09 to +5.61e-09 | ±259 | 2.51 | 1.67 to 3.58 |
| se_nx2 | shared_emitter | 2 | 2 | 40 | -4.05e-09 to +1.95e-08 | ±259 | 2.09 | 1.67 to 3.58 |
| se_nx10 | shared_emitter | 10 | 2 | 200 | -6.3e-09 to +1.52e-08 | ±259 | 2.51 | 1.67 to 3.58 |
| se_u2 | shared_emitter | 1 | 4 | 40 | -1.12e-08 to +4.49e-09 | ±183 | 1.73 | 1.18 to 2.53 |
| se_u4 | shared_emitter | 1 | 8 | 80 | -1.12e-09 to +5.49e-09 | ±129 | 1.48 | 0.835 to 1.79 |
| se_nodummy | shared_emitter, no dummies | 2 | 4 | 80 | -1.22e-08 to +3.47e-09 | ±183 | 1.73 | 1.18 to 2.53 |
| sb_nx1 | shared_base | 1 | 2 | 20 | -6.94e-11 to +1.83e-09 | ±259 | 2.6 | 1.67 to 3.58 |
| sb_nx2_u2 | shared_base | 2 | 4 | 80 | -9.99e-10 to +3.47e-10 | ±183 | 1.79 | 1.18 to 2.53 |
| sb_nx10 | shared_base | 10 | 2 | 200 | -5.97e-10 to +1.11e-10 | ±259 | 2.59 | 1.67 to 3.58 |
| sb_bias | shared_base | 1 | 4 | 10 | -4.12e-09 to -2.65e-09 | ±183 | 1.78 | 1.18 to 2.53 |
| se_ring | shared_emitter, substrate ring | 1 | 2 | 20 | -1.02e-08 to +2.76e-09 | ±259 | 2.51 | 1.67 to 3.58 |
| sb_ring | shared_base, substrate ring | 2 | 2 | 40 | -2.41e-09 to +4.3e-10 | ±259 | 2.16 | 1.67 to 3.58 |

A Monte Carlo of 200 samples of se_nx1 on the schematic read 2.61 mV against the hand
figure's 2.585 mV (tests/test_bipolar_bench.py).

## npn_mirror

A 1:N mirror of npn13G2 devices in the simple mirror's palindrome, with a dummy device at
each end. The reference devices QR are diode-connected at the IN bus under the row: their
collectors and every base rise there, so the reference current never flows through a
base riser. The output devices' collectors rise to the OUT bus over the row. Every
emitter is strapped to its device's ring, which is VSS. The cell has no base-current
helper: two base-emitter drops, about 1.5 V, don't fit in the 1.14 V supply of the
op-amp, so a helper would need a supply of 1.8 V or more.

| port | direction | layer | net |
|---|---|---|---|
| IN | in | Metal2 | reference current, reference collectors and every base |
| OUT | out | Metal2 | output collectors |
| VSS | ground | Metal1 | emitters and device rings |

Parameters: `nx` (1 to 10), `units` (reference devices), `ratio` (1 to 16), `dummies`,
`current` (the reference current; 0 takes 10 uA an emitter) and `ring`, as on npn_pair.
The emitters return through the rings' 0.5 um Metal1, so a set whose emitters carry more
than 0.5 mA is refused, naming `current`.

### Benches and limits

| row | bench | limit | reason |
|---|---|---|---|
| ratio error | I_ref into IN, OUT held at V(IN) | from -(N + 1) / beta - 0.5 % to +0.5 %, beta at hbt_wcs from an .op of the case | A BJT mirror loses (N + 1) / beta of its output to the base currents; 0.5 % beyond that is the MOS mirrors' margin for wiring and leakage. |
| ratio sigma | the same bench, 40 fixed-seed samples at tt | 10 % x sqrt(1 / units + 1 / (units ratio)), times 0.646 to 1.384 | The library's area factor per instance over both sides. |

### Measured figures

From the same sign-off run; ratio error over tt, hbt_bcs and hbt_wcs.

| case | nx | units : output | I_ref (uA) | ratio error (%) | ratio limit (%) | ratio sigma (%) | sigma limit (%) |
|---|---|---|---|---|---|---|---|
| nx1 | 1 | 2 : 2 | 20 | -0.468 to -0.143 | -0.97 to 0.5 | 10.3 | 6.46 to 13.8 |
| nx2 | 2 | 2 : 2 | 40 | -0.468 to -0.143 | -0.97 to 0.5 | 8.36 | 6.46 to 13.8 |
| nx10 | 10 | 2 : 2 | 200 | -0.468 to -0.143 | -0.97 to 0.5 | 9.22 | 6.46 to 13.8 |
| r2 | 1 | 1 : 2 | 10 | -0.700 to -0.215 | -1.2 to 0.5 | 10.9 | 7.91 to 17 |
| r4 | 1 | 2 : 8 | 20 | -1.161 to -0.357 | -1.67 to 0.5 | 9.91 | 5.11 to 10.9 |
| r3 | 1 | 2 : 6 | 20 | -0.931 to -0.286 | -1.44 to 0.5 | 8.9 | 5.27 to 11.3 |
| nodummy, no dummies | 2 | 1 : 4 | 20 | -1.161 to -0.357 | -1.67 to 0.5 | 9.04 | 7.22 to 15.5 |
| u4 | 1 | 4 : 4 | 40 | -0.468 to -0.143 | -0.97 to 0.5 | 6.68 | 4.57 to 9.79 |
| bias | 1 | 2 : 2 | 8 | -0.485 to -0.149 | -0.988 to 0.5 | 10.3 | 6.46 to 13.8 |
| ring, substrate ring | 1 | 2 : 4 | 20 | -0.700 to -0.215 | -1.2 to 0.5 | 7.75 | 5.59 to 12 |

The base-current part against its hand figure, r4 at hbt_typ on the schematic: -0.659 %
simulated against -(N + 1) / beta = -0.664 % at beta 753 (tests/test_bipolar_bench.py).
A Monte Carlo of 200 samples of nx1 read 9.95 % against the hand figure's 10.0 %.

In both cells the dummies' terminals all sit on VSS. They are left out of the SPICE and
CDL netlists: both LVS checks drop a device shorted that way on the layout side, and
ngspice failed to converge in a few of 200 mismatch samples with such a dummy in the
netlist.

## rppd_string

A string of `n` identical rppd segments of width `w` and length `l`, side by side at one
pitch (w + 0.3 um), joined in series, with a dummy segment at each end. Each segment is
the kit's rppd PCell with no bend. Segments in series run up and down in turn, so every
joint lies over or under the row: each head rises in Metal1 to a Metal2 track of its
node, and a node's heads share one track. A tapped string splits the segments into
sections (`taps`, segment counts from A to B) placed as a palindrome, so that every
section's centroid is the row's centre:

    taps [1, 2]:   DUM | S2 | S1 | S2 | DUM
    taps [2, 6]:   DUM | S2 S1 S2 S2 S2 S2 S1 S2 | DUM

A substrate tie column stands beside each end, joined by a Metal1 VSS bar under the
tracks, and both heads of each dummy are strapped to the nearer tie, so a dummy carries
no current. The rppd's body terminal is the substrate, VSS.

### Ports

| port | direction | layer | net |
|---|---|---|---|
| A | inout | Metal2 | first end, section 1 |
| B | inout | Metal2 | last end |
| T1, T2, ... | out | Metal2 | taps, T1 between sections 1 and 2 |
| VSS | ground | Metal1 | body (substrate), ties and dummies |

### Parameters

| parameter | default | range |
|---|---|---|
| w | 1.0 | 0.5 to 5 um, on the 5 nm grid |
| l | 10.0 | 0.5 to 50 um, on the 5 nm grid |
| n | 0 | 1 to 40 segments of a plain string; 0 with taps |
| taps | [] | 2 to 8 sections of 1 or more segments, 40 in all; at most one odd count |
| dummies | true | a plain string must have them |
| current | 10.0 | the string's current in uA, above 0 |
| ring | none | none or substrate |

A set is refused, naming the parameter, when:

- two sections have odd counts: in one row only one section can take the middle slot;
- `n` and `taps` are both given, `taps` has one section, or neither gives a segment;
- a plain string has no dummies, since its placement rule asks for both;
- the current passes the least of the rppd's 1.2 mA/um (IMRPPD, "SG13G2 Process
  Specification", section 2.8), the head's Metal1 at 1 mA/um (JMAXM1) and the head's
  contact bar. The kit gives no figure for a bar, so it is rated as the square contacts
  of JMAXCNT (0.3 mA) its length holds at the least pitch: one at w = 0.5 um, six at
  w = 2 um. The risers, cuts and tracks are sized for the current, so they never limit;
- the string would drop more than 1.26 V, the highest supply of the table's corners, at
  its current.

### Placement rule

The placement checker reads each segment's body as the kit's PCell draws it (PolyRes
under SalBlock and pSD) and names its two heads by their nets. Every string must show
identical rectangular bodies in one row at one pitch (5 nm bar), and, where the cell has
dummies, a shorted segment at each end and none inside. A tapped string's sections are
also judged by their centroids, each the union of its segments' body areas, with the
5 nm bar.

### Benches and limits

signoff's LVS doesn't compare resistor bodies, so the string's resistance is held by the
rows below. The bench forces the string's current into A with B and VSS at ground and
the taps open. The extraction takes parasitics "c", so the rows hold the devices alone.
With parasitics "rc" Magic adds each head's contact and Via1 cuts (15 ohm a contact, 9
ohm a cut, as the specification's section 2.14 gives them) and the kit's model takes
back only 4.5 ohm um over w: the strings of 10 um segments then read 0.23 % to 0.83 %
higher, current (2 x 2 um) 3.43 % and min 5.51 %, while every tap ratio error stays
within 0.052 % (review finding RS-2). Take segments of 10 um or longer where the
absolute value matters within 1 %. The string draws its segments without bends; a bent
rppd, which the kit's exporter can give another cell, takes its PCell's l.

| row | limit | reason |
|---|---|---|
| resistance A to B, each section, at res_typ, res_bcs and res_wcs | hand figure of that corner within 1.5 % | The hand figure is n (RSH l / (w + DWRPPD) + 2 RCRPPD / w), RSRPPD 260 ohm, DWRPPD 6 nm and RCRPPD 35 ohm um from the specification's section 2.8, and the corner library's 234 and 286 ohm. The kit's subcircuit widens a segment by 12 nm where DWRPPD says 6 nm (finding RS-1), 0.76 % low at the least segment. |
| tap ratio error | V(T) / V(A) within 0.1 % of its segment count | The segments are alike, so only the model's voltage coefficient is left; 0.1 % lies under every case's 1 sigma. |
| tap ratio sigma | hand figure times 0.646 to 1.384, 40 fixed-seed samples at tt | x = R(T to B) / R(A to B) moves by (1 - x) times the two sides' difference: (1 - x) sigma_seg sqrt(1 / n_below + 1 / n_above). sigma_seg is the kit's mismatch library's: smm_rsh 1.5 % um over sqrt(l W), smm_w 0.01 um over sqrt(l) W_eff and smm_l over sqrt(W) l, with W = w + 6 nm and W_eff = w + 12 nm, on the body's share of the segment. |
| resistance sigma over mean, plain strings | sigma_seg / sqrt(n) times 0.646 to 1.384 | The same library, the segments' draws independent. |

The mismatch library draws every count with mean 1 and sigma 1 (gauss(1, 1)), so each
sample sits one sigma off the typical value on average: its resistances are no figure,
only its spreads and ratios.

The crossings take one resistance row a case, within the corners' hand figures less and
more 1.5 %, and the tap ratio rows.

### Measured figures

From the primitives sign-off run of 25 December 2026 (`make signoff-primitives`);
ratio error over tt, passive_bcs and passive_wcs.

| case | w x l (um) | sections | I (uA) | R tt (kOhm) | hand tt | R bcs / wcs (kOhm) | hand bcs / wcs | worst tap ratio error (%) | sigma (%) | sigma limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| min | 0.5 x 0.5 | 2 | 10 | 0.7878 | 0.7938 | 0.737 / 0.8386 | 0.7425 / 0.8452 | plain | 2.07 of R | 1.46 to 3.12 |
| typical | 1 x 10 | 4 | 10 | 10.56 | 10.62 | 9.529 / 11.58 | 9.584 / 11.65 | plain | 0.281 of R | 0.181 to 0.388 |
| large | 4 x 40 | 8 | 40 | 20.88 | 20.91 | 18.8 / 22.95 | 18.83 / 22.99 | plain | 0.0452 of R | 0.0285 to 0.061 |
| ring, substrate ring | 1 x 10 | 5 | 10 | 13.2 | 13.27 | 11.91 / 14.48 | 11.98 / 14.56 | plain | 0.262 of R | 0.162 to 0.347 |
| bias | 2 x 20 | 20 | 10 | 52.39 | 52.54 | 47.22 / 57.56 | 47.36 / 57.73 | plain | 0.062 of R | 0.0376 to 0.0806 |
| current | 2 x 2 | 4 | 550 | 1.174 | 1.177 | 1.07 / 1.277 | 1.073 / 1.281 | plain | 0.358 of R | 0.256 to 0.548 |
| tap12 | 1 x 10 | 1+2 | 10 | 7.918 | 7.963 | 7.147 / 8.688 | 7.188 / 8.739 | -4.5e-06 | 0.223 | 0.148 to 0.317 |
| tap12_nodummy, no dummies | 1 x 10 | 1+2 | 10 | 7.918 | 7.963 | 7.147 / 8.688 | 7.188 / 8.739 | -4.5e-06 | 0.226 | 0.148 to 0.317 |
| tap_min | 0.5 x 0.5 | 2+1 | 10 | 1.182 | 1.191 | 1.106 / 1.258 | 1.114 / 1.268 | -7.9e-07 | 2.65 | 1.68 to 3.6 |
| tap26, substrate ring | 2 x 10 | 2+6 | 10 | 10.62 | 10.65 | 9.584 / 11.65 | 9.612 / 11.69 | -4.5e-06 | 0.0797 | 0.0484 to 0.104 |
| divider | 1 x 20 | 2+4+2 | 10 | 41.67 | 41.91 | 37.56 / 45.78 | 37.78 / 46.05 | -5.4e-05 | 0.0869; 0.257 | 0.0525 to 0.113; 0.158 to 0.338 |
| tap_large, no dummies | 4 x 40 | 3+4 | 40 | 18.27 | 18.3 | 16.45 / 20.08 | 16.48 / 20.11 | -5.4e-05 | 0.0427 | 0.0264 to 0.0565 |

The hand figures against simulation (tests/test_rppd_bench.py, on the schematic at
res_typ): min 0.78781 kOhm against 0.79383 (-0.76 %), typical 10.557 against 10.618
(-0.58 %), divider 41.667 against 41.912 (-0.58 %). A Monte Carlo of 200 samples of
tap_min read a tap sigma of 2.616 % against the hand figure's 2.601 %, and of min a
resistance sigma of 2.21 % against 2.25 %.

## cmim_array

An array of identical cap_cmim units of `w` x `l`, drawn by the kit's PCell, in ratioed
groups C1, C2, ... that share one bottom plate B. The units of every group are placed
point-symmetric about the array's centre: each place and its mirror image through the
centre hold units of one group, so every group's MIM area has its centroid at the centre.
The pairs of places are dealt from the centre outwards, each group in turn by its share,
and a group's next pair goes where it touches the fewest of its own units, so equal
groups alternate like a chessboard. The core has as many places as the groups have units,
in rows of at least as many columns as rows. With `dummies`, a ring of dummy units at the
same pitch surrounds the core.

    groups [2, 6], dummies:   d d d d d d        groups [4, 4]:   A B A B
                              d B A B B d                         B A B A
                              d B B A B d
                              d d d d d d        (A is C1, B is C2, d a dummy, top row first)

A group with an odd unit count needs the centre place, which only an odd total has, so
at most one group may be odd. A set with two odd groups, such as [1, 1], has no common
centroid and is refused, naming `groups`. You draw 1:1 as [2, 2].

Each unit's top plate is a TopMetal1 plate over its MIM, at least 1.9 um wide (a TopVia2
pad), which also covers the plate the kit's PCell draws. That one is only 1.26 um wide
on a side under 2.4 um, below TM1.a. The plate runs down into the channel under its row and
ends on its group's TopMetal2 track through one TopVia2. Each channel holds one track for
every group with a unit in the row above it, and the tracks run left out of the array to
one TopMetal1 spine a group, C1 innermost. The spine is the group's port. TopMetal2 never
passes over a MIM and every TopMetal1 plate covers its own MIM alone, so no group's wire
crosses another group's plate. Wires of two groups cross only in the channels and at the
spines, one on TopMetal1 and the other on TopMetal2. The units of a row share one Metal5
sheet as their bottom plate, and a Metal5 bar on the right joins the rows. The bar is
port B.

Both plates of a dummy are on B. Its TopMetal1 plate drops through a TopVia1 to its own
Metal5 sheet just under its MIM. A dummy on B holds no charge and adds nothing to any
group. B is also the one net under every unit, so the tie takes one via and no wire
across the array, and both LVS checks drop a unit whose plates share a net. The SPICE view keeps
the dummies as cap_cmim devices from B to B (CD_1, CD_2, ...), and the CDL view leaves
them out.

| rule | value (um) | where it sets the drawing |
|---|---|---|
| MIM.b | 0.6 | least space between two MIMs |
| MIM.c | 0.6 | Metal5 past every MIM edge |
| MIM.e | 0.6 | TopMetal1 of a plate or a spine from any other MIM |
| TM1.a, TM1.b | 1.64 | plates and spines at least this wide and this far apart, which sets the pitch across |
| TV2.a, TV2.c, TV2.d | 0.9, 0.5, 0.5 | the plate's pad and the spine 1.9 um wide, the track 2 um wide |
| TM2.a, TM2.b | 2.0 | tracks 2 um wide at a 4 um pitch, which with TM1.b to the next row sets the pitch up |
| TV1.a, TV1.c, TV1.d | 0.42, 0.1, 0.42 | a dummy's tie via, 0.6 um under its MIM |

signoff's DRC runs the kit's deck with its further rules (MIM.a, MIM.b, MIM.e to MIM.g),
and those pass on every case. The kit's least cap_cmim, 1.14 um square, fails two of
them: its 1.2996 um2 is below MIM.f (1.3 um2), and its TopMetal1 plate is below TM1.a.

A capacitor carries no DC current, so the plates, tracks and spines are not rated
against the kit's DC limits. Its AC current is small too (38 uA for 0.6 pF at 10 MHz and
1 V).

### Ports

| port | direction | layer | |
|---|---|---|---|
| C1 ... Cn | inout | TopMetal1 | top plate of each group, on its spine |
| B | inout | Metal5 | the common bottom plate, on the bar |
| VSS | ground | Metal1 | the substrate ring, when `ring` is substrate |

The SPICE and CDL lines give the top plate first (`XC1_1 C1 B cap_cmim w=5u l=5u m=1`),
as signoff's LVS takes a MIM. A group of n units is written as n instances.

### Parameters

| parameter | default | range |
|---|---|---|
| w, l | 5 um | 3 um to 75 um on the 5 nm grid, at most 5333 um2 (the kit's largest cap_cmim, 8 pF) |
| groups | [2, 2] | 1 to 4 groups of 1 unit or more, 64 units at most, at most one group odd |
| dummies | true | a ring of dummy units around the core |
| ring | none | none or substrate (an enclosing ring tied to VSS) |

The least side, 3 um, is the library's own. A unit's plate and wiring add 0.4 fF to
0.9 fF to its capacitance to B, the most beside the dummies, which is 13 % to 15 % of a
2 um unit and 7 % to 9 % of a 3 um unit in the extraction.

| set | refused with |
|---|---|
| groups [1, 1] or [3, 2, 5] | `groups = [1, 1]: C1, C2 have odd unit counts ...` |
| groups [], [2, 0], five groups, 65 units | `groups = ...`, naming what is wrong |
| w or l under 3 um or over 75 um | `w = 2.995 um: a unit side is 3 to 75 um ...` |
| w or l under 1.14 um, off the grid, or above 5333 um2 | the kit variant's refusal, naming w or l |
| ring nwell | `ring = 'nwell': a capacitor array takes none or substrate ...` |

### Benches and limits

The rows run at tt and at the kit's capacitor corners passive_bcs and passive_wcs (MOS
tt), on netlists extracted with parasitics "c". The bench drives B of each case with
1 V AC at 1 MHz and holds every top plate at 0 V through a sense source of its own, so
each group's capacitance is C = Im(I) / (2 pi f) in its source. The hand figure of a group
of n units is n (CMIMA w l + CMIMP 2 (w + l)), with CMIMP 40 aF/um and CMIMA 1.5 fF/um2
at tt, 1.35 at bcs and 1.65 at wcs ("SG13G2 Process Specification", section 2.12). The
deck takes CMIMA from the corner's own cap_carea, so a row holds at any corner. Every
limit is the project's own.

| row | figure | limit | reason |
|---|---|---|---|
| capacitance | Cn / hand figure - 1 | -1 % to +10 % | The hand figure counts the MIM alone. The plate's fringe to Metal5 and the wiring only add to it, and the least unit keeps them under 10 %. |
| ratio error | (Cn / units of Cn) / (C1 / units of C1) - 1 | ±1 % | The project's bar for a ratioed pair. A unit beside the dummy ring takes about 0.25 fF more of the wiring than one among other groups' units, 1.8 % of the least unit (3 um, 14 fF): centre, whose lone C1 unit sees none of the ring, misses the bar at +1.45 % to +1.75 % and stays on signoff/pending until the array is mended. |
| ratio sigma | the ratio error, 40 fixed-seed samples of the kit's capacitor mismatch library at tt | 1 % / sqrt(w l / 1 um2) x sqrt(1 / units of C1 + 1 / units of Cn), times 0.646 to 1.384 | The library scales every instance by its own factor of sigma 1 % / sqrt(w l / 1 um2). The chi-square bound of 40 samples at 1 in 1000. |
| C1 sigma (one group) | C1 / hand figure - 1, the same samples | 1 % / sqrt(w l units / 1 um2), times 0.646 to 1.384 | A lone group has no ratio; its sigma about its mean is the library's spread of its units. |

### Measured figures

From a sign-off run of the cmim_array cases of 25 December 2026 (DRC, LVS, PEX and spec,
every case clean); error and ratio error over tt, passive_bcs and passive_wcs, sigma at
tt.

| case | unit (um) | groups | dummies, ring | group | hand at tt (fF) | extracted at tt (fF) | error over corners (%) | ratio error (%) | sigma (%) | sigma limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| min | 3 x 3 | [2, 2] | dummy ring | C1 (2) | 27.96 | 30.24 | +7.45 to +9.04 |  |  |  |
|  |  |  |  | C2 (2) | 27.96 | 30.19 | +7.26 to +8.81 | -0.21 to -0.17 | 0.286 | 0.215 to 0.461 |
| min_r13 | 3 x 3 | [2, 6] | no dummies | C1 (2) | 27.96 | 29.02 | +3.45 to +4.19 |  |  |  |
|  |  |  |  | C2 (6) | 83.88 | 87.07 | +3.46 to +4.21 | +0.02 to +0.02 | 0.317 | 0.176 to 0.377 |
| typical | 5 x 5 | [4] | dummy ring | C1 (4) | 153.2 | 162.2 | +5.35 to +6.51 |  | 0.090 | 0.0646 to 0.138 |
| r13 | 5 x 5 | [2, 6] | dummy ring | C1 (2) | 76.6 | 79.85 | +3.86 to +4.70 |  |  |  |
|  |  |  |  | C2 (6) | 229.8 | 240.6 | +4.26 to +5.19 | +0.39 to +0.47 | 0.185 | 0.105 to 0.226 |
| centre | 3 x 3 | [1, 8] | dummy ring | C1 (1) | 13.98 | 14.58 | +3.93 to +4.77 |  |  |  |
|  |  |  |  | C2 (8) | 111.8 | 118.5 | +5.44 to +6.60 | +1.45 to +1.75 | 0.310 | 0.228 to 0.489 |
| three | 4 x 4 | [2, 2, 4] | no dummies | C1 (2) | 49.28 | 50.74 | +2.70 to +3.28 |  |  |  |
|  |  |  |  | C2 (2) | 49.28 | 50.89 | +2.98 to +3.62 | +0.27 to +0.33 | 0.233 | 0.161 to 0.346 |
|  |  |  |  | C3 (4) | 98.56 | 101.3 | +2.58 to +3.14 | -0.14 to -0.12 | 0.229 | 0.14 to 0.3 |
| oblong | 3 x 6 | [1] | no dummies | C1 (1) | 27.72 | 28.27 | +1.82 to +2.21 |  | 0.225 | 0.152 to 0.326 |
| ring | 5 x 5 | [2, 2] | dummy ring, substrate ring | C1 (2) | 76.6 | 80.85 | +5.06 to +6.16 |  |  |  |
|  |  |  |  | C2 (2) | 76.6 | 80.9 | +5.12 to +6.23 | +0.06 to +0.07 | 0.173 | 0.129 to 0.277 |
| ring_nodummy | 3 x 4 | [2, 4] | no dummies, substrate ring | C1 (2) | 37.12 | 38.43 | +3.22 to +3.91 |  |  |  |
|  |  |  |  | C2 (4) | 74.24 | 76.5 | +2.77 to +3.36 | -0.52 to -0.43 | 0.261 | 0.161 to 0.346 |
| miller | 10 x 10 | [4] | dummy ring | C1 (4) | 606.4 | 623.3 | +2.54 to +3.10 |  | 0.042 | 0.0323 to 0.0692 |
| miller_pair | 10 x 10 | [4, 4] | no dummies, substrate ring | C1 (4) | 606.4 | 613.2 | +1.02 to +1.25 |  |  |  |
|  |  |  |  | C2 (4) | 606.4 | 614.1 | +1.16 to +1.41 | +0.13 to +0.16 | 0.066 | 0.0457 to 0.0979 |
| large | 20 x 20 | [2, 2] | no dummies | C1 (2) | 1206 | 1212 | +0.40 to +0.49 |  |  |  |
|  |  |  |  | C2 (2) | 1206 | 1212 | +0.41 to +0.50 | +0.01 to +0.01 | 0.046 | 0.0323 to 0.0692 |

The hand figure against a simulation of the schematic, which has no wiring: r13 read
76.60 fF and 229.80 fF at tt against 76.6 fF and 229.8 fF, and 69.10 fF and 84.10 fF for C1
at bcs and wcs (tests/test_cmim_bench.py). A Monte Carlo of 200 samples read 0.162 %
against the hand figure's 0.163 % for the ratio of r13, and 0.098 % against 0.100 % for
typical's C1.

The groups' wiring also couples them to each other, 2.4 fF to 18 fF between C1 and C2 in
the cases above (6.5 fF, a quarter of C1, in min_r13). The bench does not see it, since
it holds every top plate at 0 V. When you drive two groups apart, count it with the
group you load.

The placement checker judges the array by its MIM areas. The units must be rectangles of
one size on one pitch in x and in y, with a unit at every place of the grid. With dummies,
every unit on the grid's edge is a dummy (both plates on one net) and none stands inside,
as many as the schematic holds. Every group's centroid must lie within 5 nm of the
array's centre, and of C1's.

## ring_substrate and ring_nwell

A closed tie ring around an inner box, for guarding a block or a primitive. ring_substrate
is a ptap ring (Activ under pSD, tied to VSS); ring_nwell is an ntap ring (Activ without
pSD in an NWell annulus, tied to VDD). Activ and Metal1 are one annulus of the ring
width. Contacts run in up to four parallel chains, each a closed rectangle with steps of
0.345 um to 0.495 um, so no gap between neighbouring contacts passes Cnt.a + Cnt.b
(0.34 um). The MOS primitives draw the same ring around themselves when their `ring`
parameter asks for one.

A bare ring cell also carries the markers that the kit's ptap1 and ntap1 cells draw.
ring_substrate has a Substrate annulus (40/0) on its Activ and a `sub!` text on TEXT
(63/0), and ring_nwell has a `well` text on TEXT inside its NWell. The kit's KLayout LVS
then extracts the ring as one ptap1 or ntap1 device from the ring's net to the substrate
or well, with the area A and perimeter P of the ring's Activ, hole edges included. For
an inner box of W x H and a ring width w:

    A = (W + 2w) x (H + 2w) - W x H        P = 4 (W + H) + 8 w

The CDL holds the same device, for example `RTIE VSS sub! ptap1 A=11p P=44u` for the
5 um x 5 um ring of width 0.5 um. The SPICE view leaves the tie out. The tie only joins
the ring's net to the substrate or well, which the kit's MOS models do not hold as a
node, so it would change no simulated figure.

The ring that a MOS primitive draws around itself carries no tie marker. Both LVS
checks see it as part of the cell's VSS or VDD net, and the cell passes them as it is.

### Ports

| cell | port | direction | layer |
|---|---|---|---|
| ring_substrate | VSS | ground | Metal1 |
| ring_nwell | VDD | power | Metal1 |

### Parameters

| parameter | default | range |
|---|---|---|
| inner_width | 5.0 um | the hole, Activ edge to Activ edge; up to 200 um |
| inner_height | 5.0 um | up to 200 um |
| ring_width | 0.5 um | 0.3 um (Cnt.a + 2 x Cnt.c) to 10 um |

A set whose sides can't take a contact chain of legal steps (an inner side of about
0.5 um or less) is refused, naming the parameter.

### Checks

The placement checker's ring rule proves each ring closed: the merged Activ and Metal1
of the ring form one polygon with one hole, the hole holds every device of the cell,
and the contact chain has no gap above 0.34 um. Every ring passes the kit's DRC in the
primitives sign-off run, and the marked rings passed it again in a DRC-only sign-off run
of 25 December 2026. `make klvs` compares each bare ring with the kit's KLayout LVS as
its tie device, and A and P must match the drawn ring (a CDL tie of 11.11p or 11.0001p
against the drawn 11p fails). signoff's LVS still can't compare a bare ring,
because it refuses a schematic without devices and takes ptap1 and ntap1 as wires, so
that row stays on signoff/pending. Each ring inside a MOS cell passes both LVS checks with
its cell. The ring's only spec row is its drawn area against the area its parameters
give.

The contacts and widest gap come from `make check-placement` and the area from the
primitives sign-off run, both of 24 December 2026. The tie's A and P are those that
`make klvs` extracted on 25 December 2026, equal in every case to the CDL's.

| case | inner (um) | ring width (um) | contacts | widest gap (nm) | area (um2) | area limit (um2) | tie A (um2) | tie P (um) |
|---|---|---|---|---|---|---|---|---|
| ring_nwell_min | 1.2 x 1.2 | 0.3 | 16 | 215 | 5.1984 | 5.14642 to 5.25038 | 1.8 | 12 |
| ring_nwell_typical | 5 x 5 | 0.5 | 48 | 300 | 41.99 | 41.5705 to 42.4103 | 11 | 44 |
| ring_nwell_wide | 5 x 5 | 2 | 236 | 180 | 89.87 | 88.9717 to 90.7691 | 56 | 56 |
| ring_nwell_large | 50 x 40 | 1 | 1122 | 180 | 2229.4 | 2207.06 to 2251.64 | 184 | 368 |
| ring_nwell_long_x | 60 x 2 | 0.5 | 258 | 335 | 213.95 | 211.811 to 216.09 | 63 | 252 |
| ring_nwell_long_y | 2 x 60 | 0.5 | 258 | 335 | 213.95 | 211.811 to 216.09 | 63 | 252 |
| ring_nwell_narrow | 10 x 10 | 0.3 | 84 | 335 | 122.77 | 121.539 to 123.994 | 12.36 | 82.4 |
| ring_nwell_very_wide | 3 x 3 | 5 | 268 | 180 | 181.71 | 179.893 to 183.528 | 160 | 64 |
| ring_nwell_odd | 3.005 x 7.995 | 0.305 | 48 | 330 | 37.203 | 36.831 to 37.5751 | 7.0821 | 46.44 |
| ring_nwell_huge | 200 x 150 | 2 | 5732 | 180 | 31588 | 31272.2 to 31904 | 1416 | 1416 |
| ring_substrate_min | 1.2 x 1.2 | 0.3 | 16 | 215 | 3.61 | 3.5739 to 3.6461 | 1.8 | 12 |
| ring_substrate_typical | 5 x 5 | 0.5 | 48 | 300 | 37.21 | 36.8379 to 37.5821 | 11 | 44 |
| ring_substrate_wide | 5 x 5 | 2 | 236 | 180 | 82.81 | 81.9819 to 83.6381 | 56 | 56 |
| ring_substrate_large | 50 x 40 | 1 | 1122 | 180 | 2193.4 | 2171.48 to 2215.34 | 184 | 368 |
| ring_substrate_long_x | 60 x 2 | 0.5 | 258 | 335 | 189.41 | 187.516 to 191.304 | 63 | 252 |
| ring_substrate_long_y | 2 x 60 | 0.5 | 258 | 335 | 189.41 | 187.516 to 191.304 | 63 | 252 |
| ring_substrate_narrow | 10 x 10 | 0.3 | 84 | 335 | 114.49 | 113.345 to 115.635 | 12.36 | 82.4 |
| ring_substrate_very_wide | 3 x 3 | 5 | 268 | 180 | 171.61 | 169.894 to 173.326 | 160 | 64 |
| ring_substrate_odd | 3.005 x 7.995 | 0.305 | 48 | 330 | 32.339 | 32.0157 to 32.6625 | 7.0821 | 46.44 |
| ring_substrate_huge | 200 x 150 | 2 | 5732 | 180 | 31452 | 31137.3 to 31766.3 | 1416 | 1416 |

## Rule script

The rule script measures a few of the kit's rules on every drawn case by its own means.
It stands beside the kit's DRC deck, which the primitives sign-off run applies, and
replaces none of it. You run it with `make rules`, which builds the layouts first. A
case fails on any rule below and on a layout that can't be read.

| rule | layer | space or distance (um) | applies beside a line wider than (um) | over a parallel run longer than (um) |
|---|---|---|---|---|
| LU.b | Activ | 20 at most, from any N+ point to a substrate tie | | |
| M1.e | Metal1 | 0.22 at least | 0.3 | 1.0 |
| M1.f | Metal1 | 0.60 at least | 10.0 | 10.0 |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 at least | 0.39 | 1.0 |
| M2.f to M5.f | Metal2 to Metal5 | 0.60 at least | 10.0 | 10.0 |
| TM2.bR | TopMetal2 | 5.0 at least (recommended) | 5.0 | 50.0 |

The numbers are those of the SG13G2 Layout Rules (sections 5.16, 5.17 and 5.25 for the
metals, 7.2.2 for LU.b). LU.b is decided exactly on the nm grid, and the reported
distance is the farthest N+ point's distance to its nearest tie, rounded up to the nm.

### Wide-line spaces

The wide part of a metal is what remains after an opening by half the rule's width, as
the kit's deck derives it. A line exactly as wide as the rule's width has no wide part.
Each edge of the wide part that lies on the metal's outline is paired with every outline
edge facing it from outside, whether on another line or across a notch of the same one.

A rule is judged on bands rather than on single edge pairs. A band is the union of the
gaps narrower than the rule's space between a wide edge and the edge it faces, so a jog
in either line leaves the band whole. Its run is the length of wide edge along the band
that faces one way, with overlaps counted once, and its space is its least gap. A band
whose run is longer than the rule's run fails, and its least gap is reported. A gap
exactly at the rule's space is not part of a band, so it passes.

For a layout that passes, the script also reports the smallest space over a straight
parallel run longer than the rule's run, up to 1 um above the rule's space, so you can
see the margin.

The kit's DRC deck, run with its Metal1 and Metal(n) tables on each layout below alone,
passes every one of them. All have 2 um runs, and the script fails each of them.

| case | kit's DRC deck | rule script |
|---|---|---|
| 0.4 um Metal2 line, then a line 0.4 um wide for 1 um and 0.405 um for 1 um, 0.235 um then 0.23 um away | passes | M2.e fails, 0.23 um over a 2 um run |
| the same jogged line beside a 0.3 um Metal2 line | passes | M2.e fails, 0.23 um over a 2 um run |
| 0.4 um Metal2 line beside a 0.3 um line with a 5 nm step at 1 um, 0.235 um then 0.23 um away | passes | M2.e fails, 0.23 um over a 2 um run |
| two 0.4 um Metal2 lines 0.23 um apart | passes | M2.e fails, 0.23 um over a 2 um run |
| two 0.5 um Metal1 lines 0.2 um apart | passes | M1.e fails, 0.2 um over a 2 um run |

The deck judges each edge pair on its own, so a jog splits the first three into 1 um
pieces that each pass. The last two are missed because each line's own wide copy
shields the pair from the deck's check. The same straight 0.23 um space beside a 0.3 um
Metal2 line is flagged by the deck on M2.e.

### Reading of the layers

Activ is sorted by its implants. As in the kit's derived layers, Activ takes N+ unless
pSD covers it, and a drawn nSD gives N+ even under pSD. The placement checker reads its
guard rings from the same function, so a ring that the rule script takes for N+ is an
open ring to the placement checker.

| Activ under | outside NWell | in NWell |
|---|---|---|
| no implant | N+ | n-well tie |
| nSD | N+ | n-well tie |
| pSD | substrate tie | P+, no tie |
| pSD and nSD | N+, no tie | no tie |

A substrate tie counts for LU.b only with a Cont on it. The last row is the mix the kit
allows only inside an Rhigh resistor. The kit's derived layers count it as a tie as
well, but here it is a tie of neither kind, so that a ring drawn with nSD over its pSD
never passes as a tie.

In `make rules` of 25 December 2026 every drawn case passes. The worst LU.b distance
over the sweeps is 16.15 um (mirror_simple_n_rated), and the smallest wide-line space is
0.25 um on Metal2 against the 0.24 um of M2.e (pair_centroid_n_min and 28 more cases).
No case has a band narrower than a rule.
