henlay review table
===================

This table holds every finding of the project's reviews. Rows DR-1 to DR-16 come from
"henlay: design review of the plan", SR-1 and SR-2 from the second round of that review,
MR-1 to MR-5 from the circuit review of the simple mirror and a random parameter
draw, PR-1 to PR-4 from the extracted benches of the matched pairs, and RR-1 to RR-3
from the guard rings and the project's own rule script. The review of the pairs, rings
and rule script added PR-5, PR-6, MR-6, RR-4 to RR-6 and UR-1, and raised PR-3. The
cascode mirrors' benches added MR-7 to MR-10, the npn13G2 cells BR-1 to BR-5 and
SC-1, the rppd string RS-1 to RS-5 and the cap_cmim array CA-1 to CA-7. The review of
the op-amp plan before sizing added DR-17 to DR-20, its closed-loop probe DR-21 to
DR-23, and the op-amp's sizing and benches OA-1 to OA-16, and the review after the first sizing DR-24 to DR-28. A finding is high when a binding row, a bench or CI fails. It is medium when a check is weakened or fails only for
some cases, draws or settings, and low when nothing fails. The last column names the
test or run that covers the finding now, or the row of signoff/pending that waits for it.
You close a row only by naming a test or run that exists in the repository and passes,
and you then remove its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered now by
   * - DR-1
     - Mid-supply lies outside the window where both input pairs conduct (5u/1u pair,
       ss, 1.14 V, window 0.42 V to 0.52 V), so the binding benches run on one pair,
       with GBW near 7 MHz and the offset of the nmos pair alone.
     - high
     - Sizing tabulates both window edges against VDD/2 per corner and supply and
       requires mid-supply 50 mV inside at 1.14 V. The dc bench prints both tail
       currents, and the takeover gm ratio comes from gm/Id tables.
     - tests/test_sizing.py ("mid-supply inside the window" at its limit; the committed
       design 42.8 mV past it at ss_wcs, 1.14 V, in make sizing); the dc bench prints
       both tails at 18 points in signoff's run. Pending until the layout:
       rr_opamp:spec:supply_current.
   * - DR-2
     - Once the 3x mirror takes over, each active input device carries 2 I_b, and a
       folding source of 1.5 I_b is left with negative current, so gain, UGF, PM and THD
       fail.
     - high
     - Sizing asserts that every fixed folding source carries at least 2 I_b plus the
       minimum branch current at every corner. Every branch counts in the supply budget,
       with 15 % margin to 220 uA at ff and 1.26 V.
     - tests/test_sizing.py ("floating current (least branch current)" and "supply
       current with 15 % margin" at their limits, the budget line adding up, an output
       current past the budget failing); sizing prints each source's I_F + 2 I_b
       against 2 I_b + I_min. Pending: rr_opamp:spec:dc_gain, rr_opamp:spec:thd.
   * - DR-3
     - The 5 nm centroid check fails correct cells unless matched rows are
       mirror-symmetric, and a 1:3 mirror with one reference unit has no common centroid,
       so CI fails on correct cells.
     - high
     - Rows are mirror-symmetric (ABBA), the 3x mirror is drawn 2:6, and sets that cannot
       be drawn so are refused at build time and kept in the sweep as expected errors.
       The 5 nm bar stays.
     - tests/test_mirror_simple.py (every set of 1 to 6 units and ratio 1 to 8 is a
       palindrome or is refused naming units and ratio, the centroids are equal, 2:6 is
       drawn). tests/cases/mirror_simple.toml keeps 1:3, 1:1 and 3:1 as expected errors,
       checked by ``make``. ``make check-placement`` judges every drawn case from its
       GDS; tests/test_placement.py covers unequal centroids in both orders in x and y
       and a centroid against a hand calculation.
   * - DR-4
     - The checker cannot name the unlabelled internal nets of cascode mirrors, cannot
       judge rppd strings by one centroid, and finds no group in ring cells, so the
       ring-gap fault cannot be caught.
     - high
     - LayoutToNetlist names an internal net by the labelled net at the end of its stack,
       and groups() uses schematic net names. Strings are judged by identical segments,
       uniform pitch and dummies, and ring cells by the ring rule alone.
     - tests/test_placement.py (a device it cannot name, a cell with devices and no
       group, a group of one; ring cells judged by the ring rule alone: a closed ring,
       a cut ring, a contact gap one pitch plus 5 nm, two holes, a device outside).
       signoff's faults check on ring_gap. The cascode mirrors' NR and NO are named
       along their stacks: tests/test_placement.py (both orders, a net in two pieces, an
       unnameable net, every drawn cascode form) and ``make check-placement`` on every
       cascode case. Pending for the rest: henlay:cell:rppd_string.
   * - DR-5
     - xschem's batch defaults write the netlist under $HOME with the top .subckt
       commented out, so LVS and every bench fail, and sized variants have no subcircuit
       or symbol.
     - high
     - The schematic is netlisted with ``set top_is_subckt 1``, ``-o views/spice`` and
       ``-N rr_opamp.spice``. Sizing writes a case file for its variants, built like the
       sweep, and a unit test reads the first .subckt line.
     - In part by tests/test_views.py, which netlists a placed symbol in batch mode with
       a fresh HOME and checks the instance line and the subcircuit's ports. .ci/run
       makes $HOME/.xschem. tests/test_rr_opamp_schematic.py reads the block's first
       .subckt line as rr_opamp VDD VSS INP INN OUT, finds every instance's subcircuit
       and no m= on an own one, and netlists the schematic afresh against the committed
       netlist; sizes.toml is built like the sweeps by ``make``.
   * - DR-6
     - With a floating class-AB pair the off device stays near I_q/2 with or without
       the minimum-current device, so removing it leaves THD unchanged and the fault is
       never caught.
     - medium
     - A translinear loop sets its minimum current by one device, and the thd bench runs
       with and without it at tt and ss_wcs, 1.14 V, before any layout. A fault still
       not caught stays a listed miss, and the design is not weakened.
     - The minimum-current loop (DR-24) sets I_min through Ih alone; without MIH, the
       source of Ih, the output stage loses its bias and THD is 0.2 dB to 20.4 dB at all
       18 points against -98.8 dB to -100.5 dB intact.
     - signoff's fault classab_min_removed (tests/faults/classab_min_removed.patch, spec:thd
       fails at all 18 points); ``make classab-study``; tests/test_classab_study.py.
   * - DR-7
     - The output gates move together, so the two Miller arrays add and GBW falls to
       about 7 MHz if each is sized alone. C1 of about 0.3 pF lowers p2 to about 29 MHz.
     - high
     - GBW, pole split and RHP zero use Cc,p + Cc,n and C1, and sizing requires
       p2 >= 2.5 GBW at the worst corner. The cc_quarter fault quarters both arrays.
     - tests/test_sizing.py ("p2 over the largest GBW" at its limit, the GBW and p2 line
       against a hand calculation with Cc,p + Cc,n and C1, a halved array failing); the
       loop bench on the schematic in signoff's run (UGF 12.5 MHz to 26.6 MHz, phase
       margin 65.6 deg to 76.5 deg at 108 points); signoff's fault cc_quarter (both arrays
       at a quarter: phase margin -4.0 deg to 23.3 deg, caught at all 108 points).
       Pending until the layout: rr_opamp:spec:unity_gain_frequency,
       rr_opamp:spec:phase_margin.
   * - DR-8
     - At ff_wcs with the nmos output gate at 0.25 V to 0.35 V, the folding npn reaches
       Vbc of 0.55 V to 0.65 V and its reverse current loads the summing node, so
       dc_gain and thd fail.
     - high
     - Sizing holds Vbc below 0.45 V at ff_wcs with the nmos output at I_min, by raising
       that gate or moving the collector one Vgs up. The loop and thd benches print the
       npn reverse current.
     - Replaced by DR-17's conductance bound, held by tests/test_sizing.py; the loop
       bench's dc gain on the schematic is 82.7 dB to 91.7 dB at 18 points in signoff's
       run. Pending: henlay:bench:thd (the npn reverse current).
   * - DR-9
     - The offset budget leaves out the folding sinks, which in weak inversion add about
       10 mV 3 sigma to the 4 mV of the input pairs.
     - high
     - Sizing sums (gm_i / gm_in)^2 sigma^2(VT,i) over every device and gives the sinks
       area or strong inversion. The target is 3 sigma <= 4.9 mV.
     - tests/test_sizing.py (the three offset requirements at their limits, the nmos
       pair's term against its closed form, a pair a quarter as wide failing); the
       committed design gives 4.34 mV at mid-supply. The offset bench
       (blocks/rr_opamp/benches/offset.sp) holds the row: in signoff's run mean +- 3
       sigma of 40 samples lies within -4.66 mV to +4.47 mV at all 18 points, and the
       planted fault half_width_input fails it. tests/test_offset_bench.py holds sizing's
       sigma against 40 samples at tt 1.2 V (1.387 against 1.455 mV) and at ff_wcs 1.26 V
       (1.448 against 1.521 mV), and the gm ratio of each of its three largest terms
       against a second simulation with mismatch on that pair alone (within 4 %).
       Pending until the layout: rr_opamp:spec:offset.
   * - DR-10
     - Every bench starts from .op, so a dead start-up passes, and a mismatch sample in
       the zero-current state reads as hundreds of mV of offset.
     - high
     - A startup bench ramps VDD from 0 V in 1 us and in 1 ms with uic at every corner,
       with bounds on the reference current and the output. The offset bench prints each
       sample's supply current from its own source, since a reference current is a
       device read that extraction voids (DR-27), and the row offset_bias_live wants
       60 uA or more of each sample.
     - The startup bench (blocks/rr_opamp/benches/startup.sp), which starts from 0 V
       since OA-10: all 36 runs finish and start (in signoff's run since the class-AB
       loop, reference 10.41 uA to 11.35 uA, V(OUT) within 0.203 mV of its input, supply
       current within 0.044 % and tails within 0.001 % of the operating point, as
       signoff/pending gives them); offset_bias_live in signoff's run: all 720
       offset samples draw 115.1 uA to 194.6 uA. Pending until the layout:
       rr_opamp:spec:offset_bias_live.
   * - DR-11
     - About 1,650 op-amp runs take CI to about 64 min on 2 cores, past the planned
       60 min, and steps 5 and 6 are several items each.
     - medium
     - The run count is in "henlay: architecture", section 9, and steps 5 and 6 are split
       into 5a to 5c and 6a to 6d. Corners, samples and faults are never cut to fit.
     - In part by .ci/run, which took 25 min 28 s on a clean clone of commit 4af62f7 on
       two cores, with the primitives' sign-off checks at 15 min 32 s and the op-amp's,
       on its schematic alone, at 3 min 56 s. Pending: henlay:bench:times.
   * - DR-12
     - A failing case added to the sweep makes the build, ``make klvs`` and the
       primitives target exit non-zero, so every landing fails, although such a case
       must stay in as a listed miss.
     - high
     - A sweep case may carry a ``miss`` key naming its pending row. The tools run and
       print listed misses, and fail when a listed case passes or an unlisted case fails.
     - tests/test_sweep.py (a listed case that fails, a listed case that passes, an
       unlisted case that fails). ``make klvs`` and the primitives sign-off target, which
       accepts SIGNOFF OPEN.
   * - DR-13
     - Reported high, premise wrong. The report had the primitives sign-off past its
       10 min share at 60 cases, from 33 s a cell with the kit's full DRC deck, but
       signoff measured 18.4 s for 11 cases on 2 cores with DRC, LVS, PEX and 5 corners.
     - low
     - Fix kept. Each step records its time per case on 2 cores, and the sweep keeps its
       cases at the corners of each parameter range.
     - The times recorded in each step's closing note ("henlay: architecture",
       section 9).
   * - DR-14
     - One shared mismatch deck instances every cell, and ngspice draws in netlist order
       under one seed, so a new case or dummy redraws later cells. With 40 samples a
       limit factor of 1.25 fails about 5 % of redraws per row.
     - medium
     - One mismatch deck per cell, with the Pelgrom figure (sqrt 2 for a pair difference)
       times the chi-square bound for the sample count as the limit. These rows check the
       model for the cell's area, and the placement checker proves the layout's matching.
     - signoff/primitives.toml: one mismatch deck and one ratio-sigma row per case, 40
       samples at tt. tests/test_mirror_mismatch.py compares the Pelgrom figure with a Monte
       Carlo of its own on mirror_simple_n_wide (1.71 % measured, 1.83 % estimated).
   * - DR-15
     - At ff, 1.14 V and 125 C a constant-gm bias draws 1.3 to 1.5 times its current,
       so the supply current of about 187 uA grows to between 245 uA and 280 uA against
       220 uA. A mend would cost margin at 27 C, the only temperature of the table.
     - medium
     - The crossings combine process, HBT and passive corners at 27 C and both supplies.
       Runs at -40 C and 125 C are information only.
     - doc/crossings.md, written by ``make crossings`` (outside CI): every mirror row holds
       at the seven crossings, and at -40 C and 125 C.
   * - DR-16
     - Two contacts across a 0.3 um finger need w >= 0.64 um, so n_min and p_min cannot
       take two cuts. With dummies off (n_r4_nodummy, p_large_r8_nodummy) the end output
       units face the end of Activ while the reference faces output units.
     - medium
     - Two cuts are required on Via1 and above where the metal allows, and contacts are
       rated by current. Same neighbours means a gate at equal pitch on both sides, which
       holds with dummies on. A drawer test covers each rule.
     - tests/test_mirror_drawing.py (two or more cuts on every drain, equal neighbours),
       tests/test_mos.py (contacts rated by current, a case just past the limit).
   * - SR-1
     - The two 3x tail mirrors close a loop of gain 9 a_n a_p. With the ss figures the
       window edges cross at VDD = 0.90 V, below which the loop gain passes 2 and the
       tails run up into a state that can last to 1.14 V. A .op can still find the
       normal state.
     - high
     - An interlock keeps the two current switches from conducting together at any VDD
       from 0 V up, and sizing shows the loop gain below 1 at every corner and supply
       ("rr_opamp: design description", The circuit). The startup bench compares the
       supply and tail currents after a ramp with their .op values at three common modes.
     - In part by tests/test_sizing.py (the loop-gain requirement at its limit, the
       interlock lowering the gain at fs, 0.8 V); since DR-25 the interlock is one-sided
       and make sizing gives at most 0.165 (fs, 0.80 V) from 0 V to 1.26 V; the interlock
       bench (a 1 ms VDD ramp at 0.1, 0.5 and 0.9 VDD) gives at most 0.230 uA in both
       switches at once (mid-supply, ss_bcs, 0.78 V) against the row's 0.35 uA; the
       startup bench's supply and tail currents after the ramps equal their operating
       points within 0.044 %. Pending: rr_opamp:spec:interlock (no layout),
       rr_opamp:spec:startup_idd, rr_opamp:spec:startup_tails.
   * - SR-2
     - The locked table has no start-up row and the plan adds none, so a reference left
       in its zero-current state after a 1 ms ramp at ss and 1.14 V fails nothing.
     - high
     - signoff/rr_opamp.toml adds four binding rows at every corner, both supplies and
       both ramps. The reference current must lie within 5 uA to 20 uA, V(OUT) - V(INP)
       within 50 mV, and the supply and tail currents within 5 % and 10 % of their .op
       values.
     - The startup bench measures all four rows; all 36 runs finish and pass on the
       schematic (DR-25, OA-10). Pending: the four rows, until the layout exists.
   * - DR-17
     - DR-8's Vbc <= 0.45 V at ff_wcs needs the NMOS-gate node at 0.35 V to 0.38 V, so
       a level shift of about 0.20 V; at ss the same shift is 0.30 V and leaves 0.092 V
       across the class-AB element at quiescent and 0.035 V at the THD crest (OUT at
       0.97 V).
     - high
     - The bound is the npn's collector conductance (1.5, 4.4 and 14.7 nS at Vbc 0.45,
       0.50 and 0.55 V, 10 uA): its collector resistance at least 50 times what the
       summing node needs, about Vbc <= 0.55 V, with Cbc at that bias. Sizing prints the
       NMOS-gate node's window at quiescent and both crests and fails under 0.1 V at ss
       and 1.14 V. Sized: no level shift is needed; the window is 243 mV at ss_wcs and
       1.14 V, and the collector resistance is at least 140 times the need (crest
       0.97 V, ff_wcs, 1.26 V).
     - tests/test_sizing.py (the requirements "npn collector resistance over need",
       "NMOS-gate node above the npn's Vbc bound", "... under the class-AB element's
       bound" and "NMOS-gate node's window width" at their limits, and the committed
       design passing them at every corner); tests/test_gmid_tables.py (the collector
       chords against this row). Pending for the benches: henlay:bench:loop,
       henlay:bench:thd.
   * - DR-18
     - p2 of about 29 MHz to 33 MHz against a 14 MHz GBW is a ratio of 2.07, under 2.5;
       the window for GBW is [10.75, 13.3] MHz, and near the rails gm rises 1.42 times
       (pmos) and 1.64 times (nmos) at ss, while phase margin is measured only at mid.
     - medium
     - Sizing derives GBW from the window [10.75 MHz, p2_min / 2.5] and prints its
       spread over corners, supplies and common mode, with I_b and Cc set together.
       Sized: GBW spans 14.4 MHz (mid) to 29.6 MHz (near the rails) inside the window
       [10.75, 29.3] MHz (the largest GBW and the least p2 fall at different corners); p2 /
       GBW_max is 2.60 at its worst (ss_wcs, 1.14 V).
     - tests/test_sizing.py ("GBW at mid-supply" and "p2 over the largest GBW" at their
       limits, the GBW and p2 line against a hand calculation, a halved Miller array
       failing); the loop bench at 0.15, 0.5 and 0.85 VDD (UGF 12.5 MHz at mid,
       ss_wcs, 1.14 V, to 26.6 MHz at 0.15 VDD, ff_bcs, 1.26 V), its probe against a
       broken-loop ac run and a two-pole model in tests/test_loop_bench.py.
   * - DR-19
     - At ss and 1.14 V a switch takes 0.15 V of common mode from 10 % to 90 %; with
       Vref,p at 0.62 V it already takes 10 % at 0.57 V, so at mid-supply the pmos pair
       runs at 0.9 I_b or less.
     - medium
     - Each switch carries at most 5 % of its tail at mid-supply at every corner and
       supply; sizing places Vref between that and the tail's clamp, and the dc bench
       prints both shares. Sized: 3.67 % (pmos, ss_wcs, 1.14 V); the dc bench gives
       2.56 % at the same point and at most 0.21 % for the nmos switch.
     - tests/test_sizing.py (both shares and both tail clamps at their limits, a low
       switch reference failing); signoff's rows switch_share_n and switch_share_p on the
       schematic at 18 points. Pending until the layout: rr_opamp:spec:switch_share_n,
       rr_opamp:spec:switch_share_p.
   * - DR-20
     - The startup bench at three common modes is 108 transients with uic (54 of them
       1 ms ramps), not 36, and the interlock sweep is not counted.
     - medium
     - Section 9 counts them; step 6 also times one 1 ms ramp on the extracted netlist.
       On the schematic, one ngspice thread on two cores beside a CI run: a 1 ms ramp
       run (three buffers) 7.2 s, a 1 us ramp run 12.5 s, a loop run (six buffers)
       2.4 s, the interlock sweep 1.6 s. In the CI run of commit 4af62f7 on two cores
       the op-amp's sign-off checks took 3 min 56 s (benches 190 s, the fault 46 s) of
       25 min 28 s.
     - The times above. Pending: henlay:bench:times (the extracted netlist).
   * - DR-21
     - Pairs that fit 1.14 V run in moderate inversion, where four times the tail gives
       2.5 to 3 times the gm, not 2; with the tail steered 3x at ss and 0.9 VDD the probe
       saw UGF 14.1 MHz and 42 deg.
     - high
     - Sizing chooses the inversion level from the tables against both limits and prints
       the gm ratio at 0.05 V and 1.15 V. Sized: the pairs run at gm/Id near 30 /V so
       that mid-supply is 93 mV inside the window at ss_wcs and 1.14 V; the ratios are
       1.92 (0.05 V) and 1.74 (1.15 V), so GBW peaks near the rails at 29.6 MHz and the
       Miller arrays and output stage are sized for that peak. The GBW spread over common
       mode is 1.93 against the stretch row's 1.15, which stays open.
     - tests/test_sizing.py ("mid-supply inside the window" at its limit, the design
       passing); the loop bench: near the rails UGF reaches 26.6 MHz and the phase margin
       stays at 65.6 deg or more. Pending: henlay:stretch:gbw_over_cm.
   * - DR-22
     - With cap_cmim alone from OUT to each output gate the right-half-plane zero sat
       near 53 MHz and phase margin was 48 deg at tt.
     - medium
     - Sizing computes each Miller path's zero gm / (2 pi Cc) and the series rppd that
       moves it into the left half plane (Rz gm > 1). Sized: Rz = 4.21 kOhm
       (rppd_string, 1 um by 16 um) in series with each 606 fF cmim_array; Rz gm is 5.1
       or more.
     - tests/test_sizing.py (both "Rz gm_out" requirements at their limits); the loop
       bench counts unity crossings and prints a phase margin of 0 for more than one (one
       crossing at all 108 points), tested on a resonant model in
       tests/test_loop_bench.py.
   * - DR-23
     - The floating class-AB pair runs in triode with 41 mV to 76 mV across it at ss and
       1.14 V, and the node under its replica stack sits 31 mV above ground, so only an
       ideal sink keeps it biased.
     - high
     - Sizing prints the voltage across every source of the class-AB loop and its
       replicas at ss and 1.14 V, at quiescent and both crests, and fails under its
       saturation voltage plus 50 mV. Sized: the class-AB pair has 98 mV over its Vdsat
       at its worst (ss_bcs, crest 0.17 V), MVPS 102 mV and MVNS 227 mV.
     - tests/test_sizing.py (every headroom requirement at its limit, an output current
       too high for the loop failing).
   * - DR-24
     - The floating class-AB pair with fixed replica feeds (MVNS, MVPS) cannot carry the
       class-AB fault: without a replica device the quiescent current rose to 634 uA to
       653 uA (tt, 1.2 V) with THD unchanged at -92.9 dB to -95.9 dB, and without MABN,
       MVNS, MABP or MVPS one output device was left a bare current source and the output
       clipped (-23 dB to -26 dB).
     - high
     - A minimum-current loop: each output device's sense finger (1/30), two translinear
       stacks that hold Vgs(In') + Vgs(Ip') = Vgs(In' + Ip' + Ih) + Vgs(Ih), and a pair
       with a mirror load that drives both replica feeds, so Ih (0.8 uA from pb) alone
       sets the quiescent and least currents. A first form with a diode load had a loop
       gain of 0.6 (-4 dB): MIH 20 % wider moved the quiescent current by 9 % and MVNS
       20 % wider by 9 % too, so the replicas still shared it. With the mirror load the
       loop's gain is 25 dB to 28 dB (MIH +20 %: quiescent +21 %; MVNS +20 %: +0.6 %);
       its tail went from 4 uA to 0.25 uA for a phase margin of 62 deg or more (a step
       into tcd overshoots by 2.3 % to 4.4 %, against 49 % at 4 uA). Sizing holds the
       loop's balance, gain (>= 20 dB) and phase margin (>= 60 deg) by nodal analysis,
       and the headroom of every device of the loop by the model's vdss at every point.
       The output devices are now drawn in 30 fingers so that each sense device is one
       of them (a separate 0.8 um device carried a third less than the tables' per-um current);
       MPO went from 60 um to 72 um and the floating pair to 16/8 um for the headroom at
       the 0.97 V crest.
     - tests/test_sizing.py (every new requirement at its limit and sense, a loop with a
       1 uA tail failing its phase margin, Ih doubled failing the headroom and the
       budget); signoff's thd row on the schematic at 18 points (-98.8 dB to -100.5 dB)
       and the fault classab_min_removed; ``make classab-study`` (doc/rr_opamp.md, The
       class-AB study). Pending until the layout: rr_opamp:spec:thd.
   * - DR-25
     - 1 ms ramp, ss_wcs, 1.14 V, buffer at 0.1 VDD: the pmos switch MSWP carried up to
       0.91 uA while VDD rose to 0.47 V, then both switches carried 0.19 uA at once and
       handed over in one step at VDD 0.515 V, and ngspice stopped with a timestep too
       small (7 of the 36 start-up runs stopped, each process corner at its own VDD). Run
       from 0 V (see OA-10), the same circuit stopped 5 of 108 single-buffer ramps and its
       wrong switch carried 0.89 uA to 1.03 uA at 0.1 VDD. The cause: below about 0.5 V
       the folding stage does not yet conduct, so neither pair can take its tail, and the
       stronger pmos switch took the pmos tail; the two-sided interlock (MILN, MILP) is a
       latch, and it held that wrong state until the folding stage woke and flipped it.
     - high
     - The interlock is one-sided (MILP alone: a conducting nmos switch holds the pmos
       switch off), so the loop through it is negative and has one state at every VDD;
       kept two-sided with the new references, the mid-supply buffer still snapped and
       stopped at ss_bcs. Both switch references are fed through an npn on the folding
       base vb (QE with MEN and the mirror MEP into MRNS; QRP over MRPS), so they start
       at Vbe + the sink's knee, about 0.72 V, above the folding stage and the rail pairs
       (0.40 V to 0.55 V in the ramp). rswitch_p went from 20 to 28 segments, since MRPS
       now runs at 0.16 V. Sizing holds the rule ("switch references start after the rail
       pairs", at least 50 mV; the least is 103 mV at ss_bcs) and the enable sinks'
       saturation at every corner and supply. All 36 start-up runs finish; the switch
       that should be off carries at most 0.008 uA at 0.1 and 0.9 VDD, and the two
       together at most 0.23 uA at mid-supply (ss_bcs, VDD 0.78 V) against 0.35 uA.
     - signoff's startup bench (wrong_switch row, 0.35 uA) and interlock bench (now at
       0.1, 0.5 and 0.9 VDD) on the schematic at every point; tests/test_sizing.py (the
       references off under their enable, the Vbe step of a larger enable npn against its closed form, the
       one-sided interlock lowering the loop gain); tests/test_switch_hold.py (the
       references start at 0.722 V in a ramp at tt against sizing's 0.726 V, the pairs
       before them); tests/test_startup_interlock.py (the wrong switch picked in both
       orders). Pending: rr_opamp:spec:wrong_switch (no layout).
   * - DR-26
     - Without nodesets ngspice found no operating point in 10 of 90 plain benches at the
       table's 18 points (buffers at 0.15, 0.5 and 0.85 VDD, an inverting unity-gain
       amplifier and a buffer whose loop is broken for ac by 1 GH and 1 F, each at
       mid-supply): the buffer at 0.15 VDD at 7 points, the others at tt 1.14 V and
       ss_wcs 1.26 V. Gmin and source stepping failed, then "trouble with xqf.xqa_1".
       Source stepping walks up the supply, and below about 0.5 V the block had two
       operating points: the pmos switch's reference was pulled down by MRPS before the
       folding stage conducted, MSWP took the pmos tail and held the nmos switch off
       through MILN. A dc sweep of VDD up from 0 V and down from the live state gave two
       states over 0.31 V to 0.43 V (ff) up to 0.38 V to 0.55 V (ss), and source stepping
       stalled at the fold (F-fold, 3 runs) or ended with every node NaN from the folding
       npn's self-heating (F-NaN, 7 runs). The bias core was the same in both states.
     - high
     - The mend of DR-25: the one-sided interlock and the references fed through enable
       npns leave one state at every supply (25 of 25 supply ramps). Either half alone
       leaves a fold: without MILN alone 82 of 90 pass, with QRP alone the mid-supply
       benches still have two states at ss_wcs. No ngspice option helps without the mend
       (gmin, itl1, gminsteps, srcsteps, rshunt: 76 to 81 of 90). After it all 90 pass
       with no option and no nodeset, and so do 162 buffers at six more common modes and
       3 supplies; at 1.17 V, 1.20 V and 1.23 V one of 45 (the broken loop at ss_wcs,
       1.23 V) stops on the npn's NaN and passes with rshunt = 1e12, which the user guide
       names ("rr_opamp: design description", Using the block in your own bench).
     - tests/test_plain_benches.py (the five plain benches at all 18 points without
       nodesets or options, V(OUT) within 10 mV of its level; a missing netlist and an
       output off its level fail); signoff's dc, loop and startup benches, which carry no
       nodeset.
   * - DR-27
     - dc.sp, startup.sp and interlock.sp read device currents (@n.xdut.xmb3[ids], the
       tails, the switches, the output devices). signoff renumbers the devices of an
       extracted netlist, so the first such read is an ngspice error and voids the run:
       supply_current, both switch shares, the four start-up rows and the interlock row
       would fail at every point once the layout exists.
     - high
     - Every deck that signoff runs on the block reads only its own sources and the nets
       that the layout labels in the top cell (circuit.TOP_LABELS). dc.sp keeps the
       supply current and V(OUT); startup.sp keeps V(OUT) - V(INP) and the supply
       current against the operating point. The device currents moved to
       blocks/rr_opamp/benches/schematic (switches, startup_currents, interlock), whose
       rows keep their limits, are met on the schematic as before, and wait on
       signoff/pending for the bias and input parts' benches.
     - tests/test_bench_reads.py (no device read and no unlabelled inner net in a deck
       run on the block; every schematic-only row's pending row names its part; device
       reads and inner nets picked by line, comments left out); signoff's run on the
       schematic, every row as before.
   * - DR-28
     - A layout fault's copy keeps only the nets labelled in its top cell, while the
       nodesets named 28 inner nets; ngspice drops a nodeset on a missing node with a
       warning only, so a faulted copy would start from another point unseen.
     - medium
     - The benches carry no nodeset since DR-26, and the list of inner nets that the
       benches probe is circuit.TOP_LABELS, the nets the layout must label. A nodeset
       in any bench fails a test, so a dropped one cannot go unseen.
     - tests/test_loop_bench.py (no nodeset in any bench deck, the schematic-only ones
       included); tests/test_bench_reads.py (inner nets within TOP_LABELS).
   * - OA-1
     - A sizing without the body effect misreads every device whose source sits off its
       bulk: the input pairs at their raised sources, the tail switches, the floating
       nmos, the beta multiplier's MB2 and the class-AB replicas.
     - medium
     - The tables hold Vgs against Vsb (0 V to 0.6 V) at ten densities and six lengths
       at each MOS corner, and sizing takes the body effect wherever a source sits off
       its bulk.
     - tests/test_gmid_tables.py (each body table re-simulated at one point within
       1 %, a hand midpoint, points just past each edge, broken tables).
   * - OA-2
     - The npn13G2 tables' AC gm is 14.08 mS against a static gm of 18.06 mS at 1 mA
       (0.7 % apart at 10 uA): the model's self-heating.
     - low
     - None needed at the op-amp's 2 uA to 5 uA a device; the tables keep both columns.
     - tests/test_gmid_tables.py (the npn point re-simulated at each HBT corner).
   * - OA-3
     - The dc bench's operating point does not converge at ss_wcs, 1.26 V (the npn's
       self-heating node gives NaN) nor at ss_bcs, 1.26 V with direct, gmin and source
       stepping.
     - high
     - The bench tied every node to ground through 1 TOhm, and from OA-7 started from
       the buffer's nodeset. A transient fallback with a 5 us supply ramp first converged
       ss_bcs at 1.26 V, but after 10 us its state had not settled (the output devices
       0.22 uA apart). The cause was the switches' latch at low supply (DR-26); since
       its mend the bench carries neither the shunt nor a nodeset, the fallback stays
       off, and all 18 points converge by ngspice's own steps (V(OUT) at VDD/2 within
       0.1 mV).
     - signoff's dc bench on the schematic at 18 points.
   * - OA-4
     - The dc bench first gave 30 % more supply current than sizing at ff_wcs, 1.26 V
       (167.1 uA against 129.0 uA) and 34 % more output current (99.4 uA against
       74.2 uA), and 23 % less floating current at ss_wcs, 1.14 V (3.12 uA against
       4.03 uA): sizing held every mirror output at Vds 0.3 V, the beta multiplier's mirror
       ratio at 1, the floating pair's sinks and sources at their replicas' Vds, and left
       out the start-up pull-up.
     - medium
     - Sizing reads Id/W at any Vds (straight between the tabled Vds, past 0.6 V along
       gds), takes each mirror output at the drain voltage its stack leaves it, the
       output devices at VDD/2, the replica diodes at their own Vgs, and counts the
       pull-up. The supply current is now within 9 % of the bench at every point compared
       (tt, ss_wcs and ff_wcs at both supplies), the floating current within 14 %.
     - The closing comparison of the sizing with the dc bench; tests/test_sizing.py (the
       budget line adding up, the committed design passing).
   * - OA-5
     - The floating pair's replicas are diodes at about 0.3 V while the sinks and
       sources they copy run at 0.16 V to 0.19 V (under the npn and the pmos cascode), so
       the floating current drops from 4.2 uA at tt, 1.26 V to 3.1 uA at ss_wcs, 1.14 V.
     - low
     - None yet: 3.1 uA is twice the 1.5 uA least branch current. A replica with its
       drain at the sinks' voltage is the lever if the loop or thd bench needs it.
     - tests/test_sizing.py ("floating current (least branch current)" at its limit).
   * - OA-6
     - The sizing's two translinear loops do not agree: the nmos loop gives 77 uA of
       quiescent output current and the pmos loop 66 uA at ss_wcs, 1.14 V, while the
       circuit has one current in both output devices.
     - low
     - Replaced by the minimum-current loop (DR-24): sizing finds one quiescent current
       where its stacks balance, 7 % to 15 % over the dc bench at tt and ss_wcs, 1.14 V
       and within 0.4 % at ff_wcs, 1.26 V.
     - The comparison in "rr_opamp: design description", Sizing against the dc bench.
   * - OA-7
     - The benches' operating point is not found everywhere: in a probe of one buffer
       at the nine corners, 1.14 V, 1.18 V and 1.26 V and three common modes, ngspice's
       own steps fail at 2 to 11 of 81 points depending on the options, and the
       self-heating npn13G2 (the kit's VBIC with selft = 1) gives NaN from the first
       iteration; with selft = 0 in a copy, a point that failed (tt, 1.16 V) converges.
       Where ngspice's transient fallback found the point, a draft loop bench of six
       buffers at tt, 1.14 V read 63.4 dB of loop gain below 1 kHz against 87.7 dB from
       one buffer converged by source stepping, with node voltages equal to 1e-6 V; a dc
       transfer run of that buffer (the injected source swept +-20 uV) gives 88.0 dB, so
       the ac run after the transient operating point is wrong at low frequency.
     - high
     - The benches turn the transient fallback off (optran 1 1 1 0 0 0), so a point
       that does not converge fails. They started every buffer from a generated nodeset
       of all its nodes until DR-26 found the cause in the circuit: the switches' latch
       at low supply, where source stepping stalled. Since its mend no bench carries a
       nodeset and every point converges by ngspice's own steps. The npn's NaN notice
       stays in the logs; it was fatal only together with the latch.
     - tests/test_loop_bench.py (no bench carries a nodeset); tests/test_plain_benches.py
       (90 plain benches without nodesets or options); signoff's dc and loop benches at
       every point.
   * - OA-8
     - The startup bench's 1 ms ramps stop in ngspice at 7 of 36 runs with a timestep
       too small, always in the buffer at 0.1 VDD and at its base-bias npn QB as it
       turns on, at VDD of 0.40 V to 0.52 V; no oscillation shows in the last 66 us
       before (tt, 1.26 V). Tighter reltol, gmin, trtol, chgtol or vntol each mend some
       runs and break others (9 of 36 with reltol 1e-4 and gmin 0.1 nS); maxord 1,
       1 TOhm taken away, a 2 us step limit and xmu 0.4 did not help. A stopped run
       prints no figure: the bench reads its figures only from a transient that
       reached its end, and so does the interlock bench.
     - medium
     - Mended in the circuit (DR-25): the stop was the switches' flip, not a solver
       fault. No solver option was added.
     - signoff's startup bench on the schematic: all 36 runs finish and meet the four
       start-up rows and the wrong_switch row.
   * - OA-9
     - Sizing took the loop's GBW as gm / (2 pi Cc) and its phase from the output pole
       alone. Beside the loop bench at tt, 1.14 V (RL 10 kOhm) that reads 27 % and 28 %
       high near the rails: of the nmos pair's 218 uS at 0.85 VDD only 165 uS reaches the
       Miller arrays, since the top sources carry I_F + 2 I_b at a Vsd of 0.2 V, near
       triode, and their output conductance (9.2 uS) and the pair's (11.3 uS) take a share
       from the cascode's 79 uS; the output devices near a rail lower A2 to about 7, so
       the gates swing 15 % of OUT. The loop's -135 deg point is at 38.7 MHz at
       mid-supply against a 76.6 MHz output pole: the fold paths lag 10 deg (top) and
       16 deg (bottom) at 13 MHz (ac currents into the output gates).
     - medium
     - Sizing now estimates the loop at the loop bench's common modes from each pair's
       signal share, A2 at OUT = Vcm, the fold nodes' and fold mirrors' poles, p2, the Rz
       zero and the Rz / 2 C1 pole, and holds the estimated UGF (>= 10 MHz) and phase
       margin (>= 55 deg) at all 18 points. That pole estimate puts the -135 deg point
       1.55 to 2.06 times the bench's at tt, 1.2 V. Attempt 1, in a copy of sizing: the
       junction capacitances of the fold and mirror nodes (from the kit's op points) and
       each cascoded mirror as a two-pole loop brought it to 0.99, 1.52 and 1.11 times at
       0.15, 0.5 and 0.85 VDD; mid-supply stayed out. Attempt 2: a nodal analysis of the
       signal path with the op points' parameters matched the bench (43.3 MHz against
       41.1 MHz at mid-supply), which showed the structure right. The mend: the tables
       carry the drain and source junctions (Cjd/W, Cjs/W, PSP103 cjd and cjs), and
       sizing solves the signal path by nodal analysis from the tables (each npn side
       counted as its two devices). At tt, 1.2 V and ss_wcs, 1.14 V at the three common
       modes the -135 deg point now agrees within 19 % and the phase margin within
       2.3 deg, and the UGF within 16 % but at tt, 0.85 VDD, where it reads 22.5 % low
       (henlay:sizing:loop_ugf). The UGF and phase-margin requirements read the nodal
       figures ("rr_opamp: design description", section "Sizing at the worst points").
     - tests/test_sizing.py (the GBW line and the slopes between the tabled Vds against
       hand formulas, the pole estimate's phase and the nodal solver on a
       transconductor into an RC node against their closed forms, one crossing at the quick points, a
       doubled and a quartered Miller array failing the two requirements);
       tests/test_loop_bench.py (UGF within 20 %, phase margin within 6 deg and the
       -135 deg point within 30 % of the bench at tt, 1.2 V and ss_wcs, 1.14 V, three
       common modes each); tests/test_gmid_tables.py (the junction columns re-simulated
       at each MOS corner).
   * - OA-10
     - The startup bench included the buffers' nodesets for its closing operating point,
       and under uic ngspice takes nodesets as the transient's first point: every ramp
       began with the inner nodes at their live voltages and VDD at 0 V (the nmos switch
       of the buffer at 0.9 VDD read 158 uA at the first step), so the bench never
       started the block from 0 V.
     - high
     - The startup bench carries no nodeset; its closing operating point converges
       without one at all 18 points.
     - signoff's startup bench; tests/test_loop_bench.py fails on a nodeset in the
       startup or interlock bench.
   * - OA-11
     - With the minimum-current loop in place, the 1 us ramp at ss_bcs, 1.14 V stopped in
       ngspice with a timestep too small at the base-bias npn QB as it turned on (VDD
       0.91 V at 0.8 us). No oscillation showed; the committed circuit before the change
       stopped the same way with a 12 ns step limit, and the new one passed with 4, 5, 8,
       9, 11 and 12 ns and failed only at 10 ns: a stop of the self-heating npn13G2's
       solution, not a state of the circuit.
     - medium
     - The startup benches resolve the ramp in 200 steps (a step limit of tramp / 200,
       5 ns for the 1 us ramp) instead of 100. All 36 runs of both benches finish.
     - signoff's startup and startup_currents benches on the schematic.
   * - OA-12
     - The first offset bench printed the offset at 0.15 and 0.85 VDD as well, by alter
       and a second and third .op in the same run. At fs_wcs, 1.14 V, sample 5 the
       second .op failed: the first had left the kit's resistors' nodes at NaN, and the
       whole sample was void, so the row was not measured.
     - medium
     - The offset bench runs one .op. The offsets near the rails moved to
       blocks/rr_opamp/benches/offset_rails.sp, which make mc runs from the same seed,
       with reset between its two .op runs, so each starts afresh; they would also more
       than double the row's time in CI.
     - signoff's run: the offset row measured at all 18 points, 720 samples, none void.
   * - OA-13
     - The supply current spreads under mismatch: make mc gives sigma 21.1 uA about
       160.1 uA at tt 1.2 V, and 10 of 500 samples pass the supply row's 220 uA at tt
       1.2 V and at ff_wcs 1.26 V. With mismatch on the class-AB loop and its replicas
       alone the sigma is 23.0 uA, on the six L = 0.2 um sense and replica devices (MSN,
       MNR1, MSP1, MSP2, MSP3, MPR1) alone 15.8 uA, on the bias core alone 2.0 uA (60
       samples each, tt, 1.2 V).
     - medium
     - None yet. The supply row is judged without mismatch and is met; a remedy is more
       area for the sense and replica devices, whose Vgs mismatch sets the output
       devices' quiescent current through the translinear loop.
     - Pending: henlay:mismatch:quiescent_spread.
   * - OA-14
     - One of make mc's 1,000 samples (seed 147 at tt, 1.2 V) finds no operating point:
       the first Newton iteration ends with every node at NaN, ngspice reports "the
       temperature limiting function received NaN", and gmin and source stepping do not
       recover.
       signoff's 720 samples all converge.
     - low
     - make mc keeps the sample in its file with its error and counts it as a miss
       against the yield; its table names the count.
     - Pending: henlay:mc:no_operating_point.
   * - OA-15
     - Ti = -i_y/i_x in the loop bench read the phase margin about 3 deg high wherever
       INN draws current.
     - high
     - Ti = i_y/i_x, each current into its own side.
     - tests/test_loop_bench.py (a stand-in loaded on both sides of the break).
   * - OA-16
     - With the primitives extracted, the loop misses the unity-gain-frequency row at ss
       with rppd and MIM at wcs, 1.14 V.
     - medium
     - Not mended yet.
     - Pending: henlay:crossings:rr_opamp.
   * - MR-1
     - The reference is diode-connected only at the left end, through an 11.4 um long,
       0.21 um wide Metal1 jumper with single Via1 cuts, and IN sits on the gate bus, so
       the reference current flows through the jumper. On mirror_simple_n_wide this
       gives +0.28 % ratio error, or +0.52 % with the kit's high via resistance.
     - high
     - Gate and drain are joined at the IN drains and IN is placed on the drain side.
       Joins that carry current get two cuts where the metal allows.
     - tests/test_mirror_drawing.py (every reference drain sits in the IN bus's Metal2
       with two or more cuts). Primitives sign-off: n_wide +0.030 %, was +0.30 % to +0.32 %.
   * - MR-2
     - Nothing limits the current. The largest accepted set (w 10, l 0.13, units 16,
       ratio 16) puts about 79 mA on a 0.3 um Metal2 bus with one Via1 a drain, against
       the kit's 2 mA/um on Metal2 and 0.4 mA a cut.
     - high
     - A current parameter with a default from the bench sizes rails, buses and cut
       counts from the kit's DC limits, kept in tech.py with their source. A set the
       cell cannot carry is refused, naming the parameter and the limit.
     - tests/test_mos.py (sizes against a closed-form calculation, a case just past
       each limit, the cut count step). tests/cases/mirror_simple.toml refuses
       n_largest, n_bus and n_strip and draws n_rated at 0.8 mA.
   * - MR-3
     - A random draw (nmos, w 6.755 um, l 0.31 um, units 2, ratio 5, dummies on) fails
       the ratio row at every corner with 0.54 % to 0.58 % error.
     - medium
     - The set joins tests/cases/mirror_simple.toml. If it still fails after the mends,
       it stays as a listed miss.
     - mirror_simple_n_draw in tests/cases/mirror_simple.toml: +0.129 % to +0.131 % in
       the primitives sign-off, was +0.54 % to +0.58 %.
   * - MR-4
     - Reference and output units have drain buses of unequal wiring length (0.7 um and
       1.25 um), and nothing makes their neighbours equal.
     - medium
     - With dummies on, both see a gate at equal pitch on both sides and equal drain
       wiring. With dummies off the edge units differ, and the cell's page says so. A
       drawer test covers each rule.
     - tests/test_mirror_drawing.py (equal finger pitch on both sides of every unit with
       dummies, and the end units without; equal riser length to the IN and OUT buses). The
       mirror's page in doc/primitives.md describes the no-dummy case.
   * - MR-5
     - w = inf aborts the whole sweep with an uncaught OverflowError, and w = nan is
       refused without the parameter's name.
     - medium
     - Non-finite numbers are refused naming the parameter, and both sets join the sweep
       as expected errors.
     - tests/test_cells.py (inf, nan and strings refused naming the parameter, for every
       cell). tests/cases/mirror_simple.toml keeps n_inf and n_nan as expected errors.
   * - PR-1
     - pair_interdigitated drawn by units (AA BB BB AA) leaves its two end source regions
       serving A alone, with half the current through the same strip, so A is less
       degenerated than B: 119 uV systematic offset on n_wide_nodummy against 87.5 uV.
     - high
     - A and B are interleaved finger by finger (ABBA ABBA ...), so every source region
       lies between one A and one B finger.
     - signoff/primitives.toml, row pi_n_wide_nodummy_offset: +3.6 uV to +3.8 uV.
   * - PR-2
     - pair_centroid's S port on the lower row's bus feeds that row directly and the
       upper row through a side column, so the rows' source wiring differs and the swap
       of A and B between rows does not cancel it: -19 uV on n_u4, -37 uV on
       n_wide_nodummy.
     - medium
     - S is joined on both sides and its port is a Metal2 pad at the rows' mirror line.
     - signoff/primitives.toml, rows pc_*_offset: at most 0.37 uV.
   * - PR-3
     - pair_interdigitated's end dummies shared DA's diffusion, with gate and outer
       diffusion on the bulk, so V(DA) lay across them and their leakage added to I(DA).
       nmos, w 10, l 2, one unit at 5 uA a device read +102.5 uV at tt and +326 uV at ff
       on the servo bench against the cell's 87 uV; w 5, l 2, two units read +108 uV at
       ff. No sweep case set ``current``, so the benches ran at 2 uA per square and missed
       it, and n_large read up to +42 uV.
     - high
     - Every dummy stands on an island of its own with gate and both diffusions on the
       bulk, in both pairs (the drawer refuses a dummy with any other net on a
       diffusion). The mirror's dummies already had both diffusions on the rail. Both
       pair sweeps hold the two sets above and their pmos counterparts at 5 uA.
     - tests/test_mos.py (a dummy sharing a drain is refused), tests/test_pair_drawing.py
       (every dummy of every pair case has all terminals on the bulk). Primitives
       sign-off: pi_n_bias_w10 -0.060 to -0.058 uV, pi_n_bias_w5 under 0.001 uV,
       pi_n_large under 0.001 uV.
   * - PR-4
     - The placement checker's fault message holds "centroid", and so does every clean
       line of a pair_centroid case, so the swapped-fingers fault needs the words
       "centroid of" to be told apart from a clean run.
     - low
     - The fault entry says "centroid of", which only a failing group prints.
     - signoff's faults check on swapped_fingers, in the primitives sign-off run.
   * - RR-1
     - A bare guard ring has no device. signoff's LVS refuses a schematic without
       devices, so it can't judge a ring cell.
     - medium
     - None in signoff. The kit's KLayout LVS compares each bare ring as its tie device
       (RR-6), the placement checker's ring rule proves it closed, and every ring inside
       a MOS cell passes both LVS checks with its cell.
     - ``make klvs`` on every ring case; tests/test_placement.py ring cases; pending:
       primitives:lvs:ring_*.
   * - RR-2
     - A contact chain placed by side with uniform steps can't be drawn legally when a
       side's centre length lies between 0.495 um and 0.69 um, or 0.99 um and
       1.035 um: with steps of 0.345 um to 0.495 um (Cnt.b and Cnt.a + Cnt.b with 5 nm
       kept for the grid) no step count fits.
     - low
     - The ring drawer searches the step count per side and refuses a set with no legal
       count, naming inner_width or inner_height.
     - tests/cases/ring_substrate.toml and ring_nwell.toml (too_small refused).
   * - RR-3
     - The project's rule script and the kit's LU.b check disagree on shapes just past
       20 um: the kit passes an N+ polygon when any part of it reaches the ties grown by
       20 um, grows the ties in 0.5 um octagon steps that reach past 20 um off the axes,
       and counts a tie without a contact. It passes N+ at 20.005 um in x, in y and on
       the diagonal, and a box 20.26 um away at about 54 degrees, all of which the
       script fails.
     - low
     - None needed on the drawn cells: no case of the sweeps comes near (worst LU.b
       distance 16.15 um, mirror_simple_n_rated). The script keeps the stricter reading;
       a cell where the two disagree stays in the sweep as a listed miss.
     - tests/test_rules.py (19.995 um and 20.005 um in x, in y and on the diagonal);
       ``make rules`` over every drawn case.
   * - PR-5
     - In pair_interdigitated_n_typical DA had three drain regions and DB two (1.14 um2
       against 0.76 um2), the DB strips ran under the DA bus and the GB stubs crossed
       the GA bus, since DA and GA were always the nearer buses. On the kit's extracted
       netlist C(DA) was 4.95 fF and C(DB) 3.38 fF, 47 % more on DA.
     - medium
     - The one-row pair is drawn as two mirror images about the row's middle: A's heads
       and GA's bus above, B's below, DB rising and DA falling to buses at equal
       distances, S on a Metal2 bus over the row. Its fingers stand on ABBA and BAAB
       islands (AB and BA as well for odd units), so each device has as many end as inner
       drain regions and the row ends on one drain of each. A first form of this drawing
       left DA at both ends of odd-unit rows beside the dummies' rail strips and read
       5.8 % to 26 %, and pair_centroid's nmos cases, with a VSS column beside DA only,
       read 3 % to 10 %; a dummy island between AB and BA, rail columns where the end
       dummies' strips would be, and a VSS column on pair_centroid's right side mended
       both. A drain capacitance row per pair case holds C(DA) / C(DB) - 1 within 2 %.
     - Primitives sign-off: every pi_*_cdrain and pc_*_cdrain row, worst +1.10 %
       (pc_p_min), pi_n_typical +0.014 %. tests/test_pair_drawing.py (equal drain
       diffusion for 1 to 8 units, drains beside a break face alike, buses at mirror
       distances). tests/test_pair_bench.py (the capacitance deck against stand-ins of
       known capacitance in both orders).
   * - PR-6
     - nmos, w 10, l 2, units 8 at 5000 uA a device was drawn, and the rule script then
       found N+ 21.35 um from the tie (19.35 um at 4000 uA), because the tie strip sat
       below every bus.
     - medium
     - Every MOS row checks the distance from its far diffusion edge to its tie against
       LU.b (nmos) or LU.a (pmos) and refuses a set past it, naming ``current``. The
       one-row pair has a tie above and below the row, so that set is drawn within
       LU.b; pair_centroid refuses it.
     - tests/test_pair_drawing.py (the drawer and the rule script agree at 19.35 um,
       21.35 um is refused, the one-row set is drawn and passes the rule script).
       tests/cases/pair_centroid.toml keeps n_latchup as an expected error.
   * - MR-6
     - Contacts were rated at 0.4 mA, as a Via1 cut, because the technology LEF gives no
       figure for Cont. The kit's "SG13G2 Process Specification" (section 2.15, Maximum
       Current Densities, 11 years at 105 C) gives 0.3 mA a contact (JMAXCNT).
     - medium
     - Contacts are rated at 0.3 mA, and henlay/tech.py cites the document.
     - tests/test_mos.py (0.15 mA a finger through one contact drawn, 0.1525 mA refused).
       tests/cases/mirror_simple.toml keeps n_contact (0.305 mA through one contact) as
       an expected error.
   * - RR-4
     - The rule script judged each wide-line edge pair on its own, so a one-grid jog
       split a narrow band into 1 um pieces that each passed. It passed three layouts,
       each 0.235 um then 0.23 um over 2 um, that break M2.e: a 0.4/0.405 um jogged Metal2
       line beside a 0.4 um line, the same beside a 0.3 um line, and a 0.4 um line beside
       a 0.3 um line with a 5 nm step. The kit's DRC deck passes all three as well, and
       also two 0.4 um Metal2 lines at 0.23 um and two 0.5 um Metal1 lines at 0.2 um over
       2 um, which the script always failed.
     - medium
     - The script judges whole bands: the union of the gaps narrower than the rule's
       space beside a wide edge. A band's run is its wide edge facing one way, and its
       space is its least gap. No drawn case has such a band.
     - tests/test_rules.py (test_a_jog_does_not_split_a_narrow_band,
       test_a_jogged_band_at_its_limits, test_the_least_of_two_bands_is_reported, and the
       two tests named for what the kit's deck misses); ``make rules`` over every case.
   * - RR-5
     - The placement checker took Activ under both pSD and nSD outside NWell as a closed
       substrate ring, while the rule script counted it as N+ and no tie, so a ring
       drawn with nSD over its pSD passed the ring rule.
     - medium
     - Both checks read substrate ties, N+ Activ and n-well ties from one function
       (henlay/check/layers.py). Activ under both implants is N+ and no tie. No drawn
       case has nSD.
     - tests/test_placement.py (a substrate ring under nSD is open, nSD over one side
       opens it, nSD over an n-well ring keeps it a tie); tests/test_rules.py (the same
       ring is N+ without a tie, and each implant mix reads as one diffusion).
   * - RR-6
     - The pending list said that the kit's KLayout LVS has nothing to compare for a bare
       ring. That holds only for an unmarked ring. With the kit's tie markers (a Substrate
       annulus and a TEXT sub!, or a TEXT well inside the NWell) the deck extracts the
       ring as ptap1 or ntap1 with the ring's Activ area and perimeter, so all 20 ring
       cases were listed misses of ``make klvs`` without need.
     - medium
     - ring_substrate and ring_nwell draw the kit's markers, and their CDL holds the tie
       (RTIE VSS sub! ptap1 A=.. P=.., A and P from the drawn Activ). The SPICE view
       leaves the tie out. Rings inside MOS cells stay unmarked and pass as part of their
       net.
     - ``make klvs`` on every ring case (ring_substrate_typical A=11p P=44u);
       tests/test_klvs.py (the right A passes, an A 1 % larger fails);
       tests/test_ring_tie.py; the kit's DRC in the primitives sign-off run.
   * - UR-1
     - A designer who wants one cell with their own parameters had to write a sweep file
       and build every case.
     - low
     - ``python -m henlay draw CELL key=value ...`` draws one cell, writes its GDS, SPICE,
       CDL and symbol, runs the kit's LVS and the placement checker on it, and refuses a
       bad parameter with the cell's own message before anything is written.
     - tests/test_draw.py (a drawn pair through both checks, refused parameters, value
       parsing).
   * - MR-7
     - The compliance of a cascode mirror, the least output voltage at which its current
       is within 1 % of its mid-swing value, is set by its r_out slope once I_out r_out
       falls below about 100 V: the low-voltage form at w 1 um, l 0.5 um read 0.49 V at
       tt, with r_out 2.2 MOhm at 16 uA, far above the 0.35 V the op-amp's folded
       branch needs.
     - medium
     - The typical case of the low-voltage form is the op-amp's long-channel set (w 2 um,
       l 2 um, cascode l 1 um), held at 0.35 V at every corner. Every other case is held
       at its hand figure plus 0.1 V: the knee (the mirror drain plus 0.15 V behind a
       fixed cascode gate, the drain itself behind the amplifier) or the point where the
       r_out slope alone costs 1 %, whichever is farther from the rail, from an
       operating point at tt.
     - Primitives sign-off, rows mc_*_compliance and mrc_*_compliance.
       tests/test_cascode_bench.py (compliance of stand-ins against the hand solution,
       nmos and pmos).
   * - MR-8
     - The regulated cascode's amplifier at the reference's current density leaves the
       output mirror's drain below V(IN), since the amplifier's drain sits two gate
       voltages up: -0.99 % ratio error on n_typical and -1.77 % on n_min at tt against
       0.5 %.
     - medium
     - The bench feeds IBIAS with the current that holds V(NO) within 1 mV of V(IN) at
       tt, found by a search on the schematic from the density's current, as a block
       would size its bias.
     - tests/test_cascode_bench.py (the searched bias holds V(NO) at V(IN)); rows
       mrc_*_ratio of the primitives sign-off.
   * - MR-9
     - The first compliance bench swept the output of every case in one deck, so each
       DC point solved every copy of every cell: on the extracted netlists a corner took
       about 6 minutes for the eleven regulated cases.
     - medium
     - Each case has a compliance deck of its own (two copies) and a settling deck of
       its own, so a sweep solves one cell.
     - The primitives sign-off's spec time, given in each step's closing note.
   * - MR-10
     - The first settling bench returned OUT to a voltage that tracked V(IN), so the
       reference step stepped the return as well: a critically damped stand-in read 18 %
       overshoot. The sense source sat beyond the load, so the load's RC hid the cell's
       ringing (a stand-in of 37 % read 17 %).
     - medium
     - OUT returns to a fixed share of VDD through 10 kOhm, with the 1 pF load beyond the
       sense source, which reads the cell's own output current.
     - tests/test_cascode_bench.py (second-order stand-ins of 37.2 % and 0 % overshoot
       read within 1.5 %).
   * - BR-1
     - The kit's npn13G2 PCell draws a p+ Activ ring around each device without a contact,
       and the kit's LVS finds the device only inside such a tie's hole (its npn marker is
       TRANS within the holes of the ptap). Left as drawn, the ring ties nothing, and two
       devices placed apart waste a ring's width each.
     - medium
     - henlay draws contacts and Metal1 on each device's ring and places the devices so
       that neighbours share a ring side: every device stands in its own substrate tie on
       VSS.
     - ``make klvs`` and signoff's LVS on every npn case; tests/test_kit.py (the pins and
       emitter windows of the kit cell).
   * - BR-2
     - A dummy npn13G2 with collector, base, emitter and substrate on one net made ngspice
       fail to converge in 6 of 200 mismatch samples of npn_pair_se_nx1, and the servo of
       the first shared-emitter bench failed in 1 to 3 of 40 extracted samples.
     - high
     - The dummies are left out of the SPICE and CDL netlists (both LVS checks drop such a
       shorted device on the layout side), and the shared-emitter bench reads the Vbe
       offset as kT/q ln(I_A / I_B) with both bases at one voltage, exact for exponential
       devices, with the currents held to 1 ppm.
     - tests/test_bipolar_bench.py (200 samples converge and agree with the hand sigma;
       stand-ins of +1.2 mV and -0.7 mV read within 0.2 %). Rows np_*_offset_sigma of the
       primitives sign-off, every sample.
   * - BR-3
     - Two risers of one net landing on a bus 0.71 um apart (the reference collector and
       base of npn_mirror) put their pads 10 nm apart and their Via2 rows 0.11 um apart,
       against M3.b and V2.b, in ten npn_mirror cases.
     - medium
     - Risers closer than a pad and Vn.b share one row of cuts and a Metal3 bar at the
       bus.
     - The kit's DRC in the primitives sign-off run, every npn case.
   * - BR-4
     - The placement checker's ring rule took the npn13G2 devices' own tie rings for a
       second ring and failed every npn cell with an enclosing ring ("2 closed loops").
     - medium
     - Loops inside the hole of the one loop around all others are ties that devices bring
       with them; two rings side by side still fail.
     - tests/test_placement.py (an npn pair in a ring passes, its cut ring fails, two
       rings side by side fail).
   * - BR-5
     - The kit's HBT mismatch library draws one area factor of sigma 10 % for each
       npn13G2 instance whatever its Nx, so a side of two devices averages two draws and
       Nx does not narrow the offset.
     - low
     - The pair's hand figure is sqrt(2) kT/q x 10 % / sqrt(2 units), the mirror's
       10 % x sqrt(1 / units + 1 / (units ratio)); each side is written as that many
       instances, so each draws its own factor.
     - tests/test_bipolar_bench.py (the figures in closed form; Monte Carlos of 200
       samples: 2.61 mV against 2.585 mV, 9.95 % against 10.0 %).
   * - SC-1
     - ``make views`` copied back a bench deck that the configuration no longer generated
       (mirror_regcascode_step.sp, from the first settling bench), since the generator
       never emptied its folder, so CI's rebuilt check failed on a clean clone.
     - medium
     - henlay/signoff_config.py removes the decks of an earlier run before it writes.
     - signoff's rebuilt check on a clean clone.
   * - RS-1
     - The kit's rppd subcircuit passes W = w + 6 nm to an r3_cmc model whose own xw adds
       6 nm more, so a simulated segment is 12 nm wider than drawn where the
       specification's DWRPPD gives 6 nm: a string reads 0.76 % under its hand figure at
       w = 0.5 um, l = 0.5 um and 0.58 % at w = 1 um.
     - low
     - The hand figure keeps the specification's figures; the resistance rows hold it
       within 1.5 %, which this offset leaves room in and a factor of 2 would not pass.
     - tests/test_rppd_bench.py (the hand figures against simulation at res_typ) and the
       resistance rows of the primitives sign-off run.
   * - RS-2
     - With parasitics "rc" Magic adds each rppd head's contact (15 ohm, its tech's pc,
       as RCM1PPLY of the specification's section 2.14) and Via1 cuts (9 ohm each, as
       RVIA1), and gives the device postsim = 1, which takes back only rqrc / w (4.5
       ohm um) of RCRPPD. The specification's attachment A.ae puts a resistor's contact
       plug under 1 ohm, inside RCRPPD. Against parasitics "c", "rc" read min +5.51 %,
       tap_min +5.55 %, current (2 x 2 um) +3.43 % and the strings of 10 um segments
       +0.23 % to +0.83 %; the resistance rows of min, tap_min and current then fail at
       1.5 %. The tap ratio errors stay within 0.052 % either way.
     - medium
     - rppd_string is signed off with parasitics "c", as signoff's notes advise for a cell
       without MOS devices, so its resistance rows hold the devices alone. The page of
       rppd_string gives the "rc" figures and tells you to take segments of 10 um or
       longer where the absolute value matters within 1 %.
     - A run of signoff on the twelve rppd cases with parasitics "rc" (figures above).
   * - RS-3
     - The kit's resistor mismatch library draws each count of standard deviations as
       gauss(1, 1), of mean 1, so every mismatch sample sits one sigma off its typical
       value on average.
     - low
     - The mismatch rows judge spreads and ratios alone (sigma, sigma over mean); the
       resistance rows take the typical and corner libraries.
     - tests/test_rppd_bench.py (Monte Carlos of 200 samples: tap sigma 2.616 % against
       2.601 %, resistance sigma 2.21 % against 2.25 %).
   * - RS-4
     - The placement checker could not name the inner nets of a string: every segment
       shows the same body "gate", so a segment beside a named one also fit that one
       backwards, and each string of three or more segments failed "cannot name".
     - medium
     - Where several devices fit, those that would give a net a name the layout already
       holds are dropped; a net in two pieces is still reported.
     - tests/test_rppd_string.py and tests/test_placement.py (stacks named along their
       nets, a net in two pieces fails).
   * - RS-5
     - The kit's rppd PCell draws the segments of a bent rppd overlapping when l is under
       w (b = 2 and 3 at l = 0.5 um with w = 1 and 2 um).
     - low
     - The exporter refuses a bent rppd with l under w, naming l; the string draws its
       segments without bends.
     - tests/test_kit.py (the refused sets and those just inside them).
   * - CA-1
     - The kit's least cap_cmim (1.14 um square) is under MIM.f (1.2996 um2 against 1.30
       um2), and under 2.4 um of side its PCell draws TopMetal1 1.26 um wide, under
       TM1.a: signoff's DRC flags MIM.b, MIM.e, MIM.f, TM1.a and TM1.b on a bare pair of
       kit cells.
     - medium
     - The array draws its own TopMetal1 plate at least 1.9 um wide over every unit and
       refuses unit sides under 3 um, naming w or l.
     - signoff's DRC on every cmim_array case; tests/test_cmim_array.py (enclosures on
       every drawn case, sets just past each bound).
   * - CA-2
     - The plate and its wiring add 0.4 to 0.9 fF a unit to B, most beside the B-tied
       dummies: 13 to 15 % of a 2 um unit with dummies, 20 % at 1.14 x 1.15 um.
     - medium
     - The least unit side is 3 um (7 to 9 %); the capacitance rows hold -1 % to +10 % of
       the area and perimeter figure, since the wiring only adds.
     - The capacitance rows of the primitives sign-off run.
   * - CA-3
     - Two groups of odd unit counts, such as [1, 1], can't share a centroid in a
       point-symmetric array.
     - medium
     - Refused, naming groups, and kept in the sweep as refused sets; you draw 1:1 as
       [2, 2].
     - tests/cases/cmim_array.toml through ``make``; tests/test_cmim_array.py (every set
       of one to three groups of one to six units is point-symmetric or refused).
   * - CA-4
     - A unit beside the B-tied dummy ring takes about 0.25 fF more than one among other
       groups' units, so centre ([1, 8], 3 um), whose lone C1 unit sees none of the ring,
       reads a ratio error of +1.45 % to +1.75 % against the 1 % bar.
     - medium
     - None yet: the bar stays at 1 % and the row stays on signoff/pending until the array
       gives every group the same share of edge units.
     - Pending: primitives:spec:ca_centre_c2_ratio.
   * - CA-5
     - The groups' wiring couples them to each other by 2.4 to 18 fF (6.5 fF, a quarter of
       C1, in min_r13); the bench holds every top plate at 0 V, so no row sees it.
     - low
     - None: the op-amp's Miller arrays are of one group each. The page gives the figures.
     - The page of cmim_array.
   * - CA-6
     - signoff refuses a row whose deck never reads {vdd} at the crossings' 1.14 V and
       1.26 V supplies unless the row says why.
     - low
     - The passive rows give their reason: the string and the array have no supply.
     - tests/test_cmim_bench.py; the crossings run of the primitives.
   * - CA-7
     - signoff/primitives.toml as committed with the passive corners lacked those corners,
       which its generator writes, so signoff's rebuilt check failed.
     - medium
     - ``make views`` regenerated it with the passive cells.
     - signoff's rebuilt check in the primitives sign-off run.
