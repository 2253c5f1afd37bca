# gm/Id and npn13G2 tables

The op-amp's sizing reads its devices from small text tables that ngspice makes from the
kit's models. You regenerate them with `make tables` and read them through the reader
module `blocks/rr_opamp/gmid/tables.py`, which interpolates inside a table and refuses
anything outside it. Every table is committed with its generator, and its first line says
that it is generated and by what. The second line names the device, the kit's corner
section, the temperature (27 C) and the columns with their units. The note lines after it
say how the figures were taken.

## Tables

| file | device | corners | against | at |
|---|---|---|---|---|
| `sg13_lv_nmos_CORNER.txt` | sg13_lv_nmos | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | Vgs, 0 V to 1.2 V in 25 mV steps | L = 0.13, 0.2, 0.35, 0.5, 1 and 2 um, Vds = 0.1, 0.3 and 0.6 V |
| `sg13_lv_pmos_CORNER.txt` | sg13_lv_pmos | as above | Vsg, as above | L as above, Vsd = 0.1, 0.3 and 0.6 V |
| `sg13_lv_nmos_body_CORNER.txt`, `sg13_lv_pmos_body_CORNER.txt` | sg13_lv_nmos, sg13_lv_pmos, diode-connected | mos_tt to mos_fs | Vsb, 0 V to 0.6 V in 50 mV steps | L as above, Id/W = 0.005 to 5 uA/um (ten densities) |
| `npn13G2_CORNER.txt` | npn13G2 | hbt_typ, hbt_bcs, hbt_wcs | Ic, 0.1 uA to 1 mA, 10 points a decade | Nx = 1, 2 and 4, Vbc = 0 V and -0.3 V |
| `npn13G2_collector_CORNER.txt` | npn13G2, common base | as above | Vbc, 0 V to 0.65 V in 10 mV steps | Nx = 1, 2 and 4, Ie = 5, 10 and 20 uA |

Each MOS device is drawn as 5 um per finger and 2 fingers (W = 10 um), with source and bulk
together, and every per-um figure is over the total width. The pmos tables give
magnitudes of every voltage. The MOS corner names are those of cornerMOSlv.lib and the
HBT corner names those of cornerHBT.lib.

| MOS column | unit | how it is taken |
|---|---|---|
| L, Vds, Vgs | um, V, V | the sweep's grid |
| gm/Id | 1/V | PSP103 gm over ids, from the DC sweep's operating points |
| Id/W | uA/um | PSP103 ids (channel current) over W |
| gds/W | uS/um | PSP103 gds over W |
| Cgg/W, Cgs/W, Cgd/W | fF/um | PSP103 cgg, cgs, cgd plus the overlaps cgsol and cgdol, over W |
| Cjd/W, Cjs/W | fF/um | PSP103 cjd and cjs, the drain and source junctions, over W; the drain is the diffusion the two fingers share, as in every even-finger device of the kit |
| Vdsat | V | PSP103 vdss |

| body column | unit | how it is taken |
|---|---|---|
| L, Id/W, Vsb | um, uA/um, V | a diode forced at Id/W by a current source, the bulk at 0 V and the source swept to Vsb (below the bulk, for the pmos) |
| Vgs | V | the diode's gate over its source; Vgs at Vsb less Vgs at 0 V is the body effect |

| npn column | unit | how it is taken |
|---|---|---|
| Nx, Vbc, Ic | -, V, uA | Ic forced into the collector, the base held at the collector plus Vbc |
| Vbe, beta | V, - | terminal DC figures, emitter and substrate at 0 V |
| gm | mS | dIc/dVbe at constant Vce from two operating points 0.1 mV either side |
| gm AC | mS | the same slope from an AC run at 1 Hz |
| ft | GHz | the frequency at which the short-circuit current gain \|h21\| falls to 1 (AC run, 40 points a decade) |

| collector column | unit | how it is taken |
|---|---|---|
| Nx, Ie, Vbc | -, uA, V | base at 0.83 V, Ie drawn from the emitter by a current source, substrate at 0 V |
| Ic, Ib | uA, nA | terminal DC figures, Ic with ten digits for chords between rows |
| gout | nS | dIc/dVc from two operating points 2 mV either side |
| gout AC | nS | the same slope from an AC run at 1 Hz |
| Cbc, Ccs | fF | base and substrate AC currents over the collector's AC volt at 1 MHz, over 2 pi f |

The kit's npn13G2 carries self-heating. The operating points hold it, and ngspice's AC
analysis takes the device at a fixed temperature, so two columns give each slope. Use gm
and gout for DC and transient figures and gm AC and gout AC where an AC bench must agree.
The two differ little at the op-amp's currents and a lot at high power (Nx = 1, Vbc = 0 V,
hbt_typ):

| Ic (uA) | gm (mS) | gm AC (mS) |
|---|---|---|
| 10 | 0.3736 | 0.3708 |
| 100 | 3.388 | 3.197 |
| 1000 | 18.06 | 14.08 |

## Reading a table

```python
from blocks.rr_opamp.gmid import tables

nmos = tables.mos("sg13_lv_nmos", "ss")
point = nmos.at(0.5, 0.3, id_w=1.0)      # L (um), Vds (V), then one of gm_id, id_w, vgs
point.vgs, point.gm_id, point.gm_w, point.cgg_w

npn = tables.npn("wcs").at(1, 0.0, 10.0)  # Nx, Vbc (V), Ic (uA)
npn.vbe, npn.beta, npn.gm, npn.ft

tables.collector("wcs").at(1, 10, 0.55)   # Nx, Ie (uA), Vbc (V)
tables.largest_conductance(1, 10, 0.55)   # (corner, Vbc, gout) over every HBT corner

body = tables.body("sg13_lv_nmos", "ss")
body.vgs(2.0, 0.5, 0.3), body.shift(2.0, 0.5, 0.3)   # L (um), Id/W (uA/um), Vsb (V)
```

| call | gives | interpolation |
|---|---|---|
| `mos(device, corner).at(l, vds, gm_id=... \| id_w=... \| vgs=...)` | `MosPoint`: vgs, gm_id, id_w, gds_w, cgg_w, cgs_w, cgd_w, vdsat, and gm_w, gain | between two Vgs rows, linear, Id/W and gds/W in their logarithm |
| `npn(corner).at(nx, vbc, ic)` | `NpnPoint`: ic, vbe, beta, gm, gm_ac, ft | in log Ic, gm, gm AC and ft in their logarithm |
| `collector(corner).at(nx, ie, vbc)` | `CollectorPoint`: vbc, ic, ib, gout, gout_ac, cbc, ccs | in Vbc, gout and gout AC in their logarithm |
| `body(device, corner).vgs(l, id_w, vsb)`, `.shift(l, id_w, vsb)` | Vgs at Vsb, and its rise over Vgs at 0 V | in log Id/W and in Vsb, both linear |
| `largest_conductance(nx, ie, vbc_max)` | the largest gout over every HBT corner at Vbc up to vbc_max | rows below vbc_max and the point at it |

A MOS table's `finger_um` and `fingers` name the device its per-um figures were taken on.
L, Vds, Nx, Vbc of the npn tables and Ie must be values of the table (the sizing reads Id/W
at other Vds itself, between the tabled ones). A gm/Id is read on
the curve from its peak up in Vgs, since below the peak the curve is flat and can give two
answers. A question outside the table raises `tables.RangeError` and is never
extrapolated. A missing, empty or garbled table raises `tables.TableError`, naming the
file and line: an unparsed line, a row with a value missing, another device's or corner's
header, a grid with a row missing, or a gm/Id that rises again past its peak.

## Regenerating

You run `make tables` after a kit update or a change of the generator, then commit the
tables with it. It runs `JOBS` ngspice runs at once (2 unless you set it), each on one
thread, and prints a line per table. On 2 cores (`taskset -c 2,3`, the
generator run directly) the 26 tables took 11.2 s and came out equal to the committed ones. The tests (`tests/test_gmid_tables.py`) regenerate four tables and
require them to equal the committed ones, and re-simulate one point of every table with a
fresh ngspice .op (finite differences for the slopes, AC for the capacitances and ft),
which must agree within 1 %. On the committed tables the largest difference was 0.05 %
(Cgg of the pmos at tt against an AC run).

## Sample figures

Read with the reader from the committed tables, L = 0.5 um, Vds = 0.3 V:

| device | corner | Id/W (uA/um) | Vgs (V) | gm/Id (1/V) | Cgg/W (fF/um) | Vdsat (V) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 0.1 | 0.200 | 29.3 | 1.82 | 0.111 |
| sg13_lv_nmos | tt | 1 | 0.290 | 21.1 | 2.78 | 0.122 |
| sg13_lv_nmos | ss | 0.1 | 0.250 | 29.8 | 1.78 | 0.109 |
| sg13_lv_nmos | ss | 1 | 0.340 | 21.1 | 2.74 | 0.121 |
| sg13_lv_pmos | tt | 0.1 | 0.341 | 26.0 | 2.64 | 0.111 |
| sg13_lv_pmos | tt | 1 | 0.458 | 14.3 | 3.96 | 0.148 |
| sg13_lv_pmos | ss | 0.1 | 0.388 | 26.0 | 2.59 | 0.110 |
| sg13_lv_pmos | ss | 1 | 0.505 | 14.2 | 3.88 | 0.148 |

npn13G2, Nx = 1, Vbc = 0 V, Ic = 10 uA:

| corner | Vbe (V) | beta | gm (mS) | ft (GHz) |
|---|---|---|---|---|
| hbt_bcs | 0.72039 | 1395 | 0.3747 | 15.84 |
| hbt_typ | 0.72659 | 753.6 | 0.3736 | 13.62 |
| hbt_wcs | 0.73464 | 425.8 | 0.3724 | 11.92 |

The folding npn's collector, Nx = 1, Ie = 10 uA, hbt_wcs. The chord columns are taken
from Ic between the rows at the ends of each span. They agree with the review table's
DR-17 (1.5, 4.4 and 14.7 nS), and a test holds them to 0.05 nS. Note that gout is the slope
at the row, which is above the chord of the span that ends there.

| Vbc (V) | gout (nS) | chord to the next row 50 mV up (nS) | Cbc (fF) |
|---|---|---|---|
| 0.45 | 0.910 | 1.531 | 2.343 |
| 0.50 | 2.429 | 4.403 | 2.437 |
| 0.55 | 7.379 | 14.656 | 2.534 |

Over every HBT corner, the largest gout at Vbc up to 0.55 V is 7.379 nS at hbt_wcs.
