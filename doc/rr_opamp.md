# rr_opamp: design description

The library is proved on a 1.2 V BiCMOS rail-to-rail op-amp. Its specification's table is
the locked `signoff/rr_opamp.limits.toml`; the project's own start-up and switch rows are in
`signoff/rr_opamp.toml`. The block is sized in code and has a generated schematic and its
dc, loop, startup and interlock benches. It has no layout yet, so signoff measures its rows
on the schematic only, and every row stays on `signoff/pending` until the layout exists.

This page tells you how the block is made, which rules the design keeps, and what the
sizing and the dc bench give. The rules come from the plan and from the henlay review
table, whose ids are given in parentheses.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | 1.14 V to 1.26 V |
| VSS | supply | ground and the substrate |
| INP | input | non-inverting input, 0 V to VDD |
| INN | input | inverting input, 0 V to VDD |
| OUT | output | class-AB output; the table's load is 10 kOhm and 5 pF |

The specification's table holds at 27 C only. Hot, the block fails the gain row at the
fast corners from 85 C, and at 125 C also the supply-current row.

## Making the block

| step | command | writes |
|---|---|---|
| tables | `make tables` | blocks/rr_opamp/gmid/*.txt, the gm/Id, body-effect and npn13G2 tables (committed) |
| sizing | `make sizing` | blocks/rr_opamp/sizes.toml (the sized primitive variants) and blocks/rr_opamp/rr_opamp.sch (the xschem schematic), both committed |
| views | `make views` | every primitive variant's subcircuit and symbol, the sized ones among them, and views/spice/rr_opamp.spice, netlisted by xschem in batch |
| benches | `signoff run signoff/rr_opamp.toml` | the dc, loop, startup and interlock benches at the nine corners and both supplies, on the schematic netlist, and the fault cc_quarter |

`make sizing` prints every equation with its numbers at every corner of the table and at
1.14 V and 1.26 V, then each requirement once at its worst point, and fails naming the
requirement, the point and the figure if any requirement fails. It reads the tables in
blocks/rr_opamp/gmid (`--tables FOLDER` names others) and takes about 30 s on one core.
You change the design in the `Sizes` class at the top of `blocks/rr_opamp/sizing.py`:
every current scales with the reference, and every mirror width follows the bias
devices' um per uA.

`make views` netlists the schematic with `python -m blocks.rr_opamp.netlist --build build
--out views/spice`. It runs xschem in batch in a HOME of its own, with the sized
primitives' symbols from `build/views/xschem` (so run `make` first), the kit's symbols and
xschem's own devices. The netlist holds every subcircuit it uses, and the paths xschem
writes in its comments are relative to the project. It fails when xschem is missing or
fails, or when the netlist's first `.subckt` is not `rr_opamp VDD VSS INP INN OUT`, an
instance's subcircuit is not defined, or an own subcircuit's instance carries m=.

The schematic instantiates the sized primitives (rppd strings, matched pairs, 1:3 mirrors,
the npn pair, the Miller cmim arrays). A device that no primitive holds (a switch, a
start-up device, a bias device, a replica, an output device) is a kit device in the
schematic and will be a device of the block's own layout. No ideal source, resistor or
capacitor is in the block, and no instance of the project's own subcircuits carries m=:
ngspice can drop m on a subcircuit instance without a word, so a subcircuit needed
several times is repeated as instances. tests/test_multiplier.py holds this over every
committed view and bench deck, the op-amp's netlist among them, and over a fresh build
of every case.

## The circuit

| part | devices | rule |
|---|---|---|
| bias | beta multiplier MB1 to MB4 (K = 4), rppd string rbias, start-up MSU1 to MSU3 | about 10 uA; has a zero-current state, so the startup bench ramps VDD (DR-10, SR-2) |
| input pairs | input_n (40 um by 1 um a side), input_p (200 um by 0.5 um a side), tails MNT, MPT of I_b = 3.5 uA | mid-supply at least 50 mV inside the window where both conduct, at 1.14 V (DR-1) |
| current switches | MSWN, MSWP, their references MRND/MRPD with rppd strings rswitch_n, rswitch_p, fed through the enable npns QE (with MEN and MEP into MRNS) and QRP (over MRPS) | each carries at most 5 % of its tail at mid-supply (DR-19); each keeps its tail saturated when it takes it all; the references start 50 mV or more above the folding stage and the rail pairs while VDD ramps (DR-25) |
| 3x mirrors | mirror3_n, mirror3_p (1:3, drawn 2:6) and the one-sided interlock MILP | the loop gain 9 a_n a_p stays below 1 at every VDD from 0 V to 1.26 V (SR-1) |
| folding | fold_top (pmos sources), cascodes MC1, MC2, fold_npn (npn13G2 shared-base pair), fold_bottom (nmos sinks) | each source and sink carries 2 I_b plus the least branch current (DR-2) |
| floating source | MFN, MFP with their replica stacks | the least branch current, 1.5 uA or more |
| class AB | floating pair MABP, MABN (16/0.5 and 8/0.5 um); replica stacks MNR1/MNR2 and MPR1/MPR2, each one output finger under a replica of its class-AB device, fed by MVNS and MVPS | every source of the loop has its Vdsat (the model's vdss) plus 50 mV at every corner and supply, at quiescent and at both THD crests (DR-23) |
| minimum-current loop | sense fingers MSN, MSP1 to MSP3 with their mirrors, Ih from MIH (0.8 uA), translinear stacks MT1/MT2 and MT3/MT4, a pair MCL/MCR with a mirror load MCM/MCD whose output tcd drives MVNS and, through MCX and MCND, MVPS | Vgs(In') + Vgs(Ip') = Vgs(In' + Ip' + Ih) + Vgs(Ih) sets the quiescent and least currents through Ih alone; the loop's own gain at least 20 dB and phase margin at least 60 deg (DR-6, DR-24) |
| output | MPO 72/0.2 um, MNO 24/0.2 um, each in 30 fingers | each sense device is one of its output device's fingers |
| compensation | two cmim arrays of 4 units of 10 by 10 um (606 fF each), each in series with rppd_string rzero (4.21 kOhm) | GBW >= 10.75 MHz at mid, p2 >= 2.5 GBW at its peak near the rails (DR-7, DR-18, DR-21); Rz gm > 1 puts each Miller zero in the left half plane (DR-22) |

The folding npn's bound is its collector conductance, not a fixed Vbc (DR-17): its
collector resistance 1 / (2 gout) at the largest Vbc it sees must be at least 50 times
the summing node's need for the table's 65 dB, at every corner (about Vbc <= 0.55 V), with
Cbc taken at that bias. The NMOS-gate node's window, from the npn base less that largest
Vbc up to the PMOS-gate node less the class-AB element's saturation voltage, is at least
0.1 V wide at ss and 1.14 V, at quiescent and at both THD crests (OUT at 0.17 V and
0.97 V).

The input pairs run in weak inversion (gm/Id near 30 /V) so that the window holds at ss
and 1.14 V. There four times the tail gives nearly four times a device's gm, not twice
(DR-21): the gm of the active pair at 4 I_b is 1.74 to 1.92 times that of both pairs at
I_b, so GBW near the rails is about twice the mid-supply figure, and the Miller arrays
and output stage are sized for that peak. The stretch row on GBW spread over common mode
(1.15) is out of reach under this scheme; sizing gives 1.93.

The offset is (gm_i / gm_in)^2 sigma^2(VT,i) summed over the pairs, top sources and
bottom sinks, two devices a matched pair, from the kit's mismatch library; 3 sigma stays
at or under 4.9 mV (DR-9).

## Sizing at the worst points

From `make sizing` on the committed design (1,429 checks at 18 points, all passing):

| requirement | worst point | figure | limit | margin |
|---|---|---|---|---|
| mid-supply inside the window | ss_wcs, 1.14 V | 92.8 mV | >= 50 mV | +42.8 mV |
| nmos switch share at mid-supply | ss_wcs, 1.14 V | 0.16 % | <= 5 % | +4.84 % |
| pmos switch share at mid-supply | ss_wcs, 1.14 V | 3.72 % | <= 5 % | +1.28 % |
| nmos tail saturated under its switch | fs_bcs, 1.14 V | 27.9 mV | >= 0 | +27.9 mV |
| pmos tail saturated under its switch | fs_bcs, 1.14 V | 34.5 mV | >= 0 | +34.5 mV |
| 3x-mirror loop gain with the interlock | fs, 0 V to 1.26 V | 0.165 | <= 1 | +0.835 |
| switch references start after the rail pairs | ss_bcs | 102.7 mV | >= 50 mV | +52.7 mV |
| enable sinks saturated under their npns | fs_bcs, 1.14 V | 19.6 mV | >= 0 | +19.6 mV |
| GBW at mid-supply | fs_wcs, 1.14 V | 14.4 MHz | >= 10.75 MHz | +3.7 MHz |
| p2 over the largest GBW | ff_wcs, 1.26 V | 2.665 | >= 2.5 | +0.165 |
| loop UGF (nodal) | fs_wcs, 1.14 V, 0.5 VDD | 12.05 MHz | >= 10 MHz | +2.05 MHz |
| loop phase margin (nodal) | ss_wcs, 1.14 V, 0.15 VDD | 72.2 deg | >= 55 deg | +17.2 deg |
| class-AB loop gain (nodal) | ss_bcs, 1.14 V, 0.85 VDD | 25.2 dB | >= 20 dB | +5.2 dB |
| class-AB loop phase margin (nodal) | ff_wcs, 1.26 V, 0.15 VDD | 62.0 deg | >= 60 deg | +2.0 deg |
| Rz gm_out (nmos, pmos) | ff_wcs, 1.14 V | 5.8, 5.9 | > 1 | +4.8, +4.9 |
| floating current | ss_bcs, 1.14 V | 3.54 uA | >= 1.5 uA | +2.04 uA |
| bottom sinks saturated under the npn | ff_bcs, 1.14 V | 25.0 mV | >= 0 | +25.0 mV |
| npn collector resistance over need | ff_wcs, 1.26 V, crest 0.97 V | 135 | >= 50 | +85 |
| NMOS-gate node above the npn's Vbc bound | ff_wcs, 1.26 V, crest 0.97 V | 32.5 mV | >= 0 | +32.5 mV |
| NMOS-gate node under the class-AB bound | ss_wcs, 1.14 V, crest 0.97 V | 60.5 mV | >= 0 | +60.5 mV |
| NMOS-gate node's window width | ss_wcs, 1.14 V | 234 mV | >= 100 mV | +134 mV |
| headroom of the class-AB pair | ss_wcs, 1.14 V, crest 0.97 V | 60.5 mV | >= 50 mV | +10.5 mV |
| headroom of the loop's devices (least, MSPA) | ff_wcs, 1.14 V, crest 0.97 V | 53.0 mV | >= 50 mV | +3.0 mV |
| supply current times 1.15 | ss_wcs, 1.26 V | 198.6 uA | <= 220 uA | +21.4 uA |
| offset 3 sigma (mid, 0.05 V, 1.15 V) | ff_wcs, 1.26 V | 4.34, 2.35, 3.51 mV | <= 4.9 mV | +0.56 mV at mid |

Headroom is held for MVNS, MVPS, MIH, MSN, MSNA, MSNB, MSP1, MSP3, MSPA, MCT, MCR, MCD
and the floating pair, each at its own current, at every corner and supply.

## Benches after extraction

signoff renumbers the devices of an extracted netlist, and a read of a device that is
not there is an ngspice error that voids the run (review table, DR-27). A bench that
signoff runs on the block therefore reads only the sources it owns and the nets that the
layout labels in the top cell (`TOP_LABELS` in blocks/rr_opamp/circuit.py: the five
ports). Rows that need a device current are measured by the decks in
blocks/rr_opamp/benches/schematic, on the schematic only, until the layout part that
holds those devices has a bench of its own with the current at a port (architecture,
section 6L). tests/test_bench_reads.py fails on a device read or an unlabelled inner net
in any other deck, and on a schematic-only row whose pending row does not name its part.

| row | bench | after the layout |
|---|---|---|
| supply_current | dc (its own supply) | the block |
| dc_gain, unity_gain_frequency, phase_margin | loop (sources, OUT) | the block |
| startup_vout, startup_idd | startup (sources, OUT) | the block |
| offset, offset_bias_live | offset (sources, OUT) | the block |
| switch_share_n, switch_share_p | schematic/switches | the input part's bench |
| startup_iref | schematic/startup_currents | the bias part's bench |
| startup_tails, wrong_switch | schematic/startup_currents | the input part's bench |
| interlock | schematic/interlock | the input part's bench |

No bench carries a nodeset, so a layout fault's copy, which keeps only the labelled nets,
starts where the block does (review table, DR-28).

## dc and switches benches

`blocks/rr_opamp/benches/dc.sp` runs the unity-gain buffer at mid-supply with RL =
10 kOhm to mid-supply and CL = 5 pF, and prints the supply current from its own source and
V(OUT). `blocks/rr_opamp/benches/schematic/switches.sp` runs the same buffer and prints,
in uA, the reference current, both tails, both switches and their shares of their tails,
every folding branch, the floating current, the class-AB devices and the output devices:
the kit models' channel currents of the schematic's devices. Neither deck carries a
nodeset or an option, and ngspice's transient fallback is off, so a point that does not
converge fails (review table, OA-3, OA-7 and DR-26).

From `signoff run signoff/rr_opamp.toml` on the schematic (V(OUT) is VDD/2 within 0.1 mV
at every point; output is the mean of the two output devices, which agree within
0.01 uA):

| corner | VDD (V) | supply (uA) | reference (uA) | nmos tail (uA) | pmos tail (uA) | nmos switch (%) | pmos switch (%) | floating (uA) | output (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 | 153.3 | 10.71 | 3.61 | 3.71 | 0.05 | 0.92 | 3.71 | 77.1 |
| tt | 1.26 | 160.1 | 11.14 | 3.88 | 3.88 | 0.01 | 0.19 | 4.19 | 79.4 |
| ss_wcs | 1.14 | 151.7 | 10.41 | 3.29 | 3.57 | 0.13 | 2.48 | 3.12 | 79.0 |
| ss_wcs | 1.26 | 158.8 | 10.87 | 3.56 | 3.76 | 0.03 | 0.52 | 3.60 | 81.5 |
| ss_bcs | 1.14 | 151.7 | 10.41 | 3.29 | 3.57 | 0.13 | 2.51 | 3.12 | 79.0 |
| ss_bcs | 1.26 | 158.8 | 10.87 | 3.56 | 3.76 | 0.03 | 0.53 | 3.60 | 81.5 |
| ff_wcs | 1.14 | 155.4 | 10.96 | 3.92 | 3.82 | 0.02 | 0.31 | 4.32 | 75.9 |
| ff_wcs | 1.26 | 161.8 | 11.35 | 4.18 | 3.98 | 0.00 | 0.06 | 4.79 | 78.0 |
| ff_bcs | 1.14 | 155.5 | 10.96 | 3.92 | 3.82 | 0.02 | 0.32 | 4.32 | 75.9 |
| ff_bcs | 1.26 | 161.9 | 11.35 | 4.18 | 3.98 | 0.00 | 0.06 | 4.79 | 78.0 |
| sf_wcs | 1.14 | 155.8 | 10.76 | 3.53 | 3.74 | 0.10 | 0.40 | 3.73 | 79.0 |
| sf_wcs | 1.26 | 162.7 | 11.19 | 3.79 | 3.91 | 0.02 | 0.08 | 4.20 | 81.3 |
| sf_bcs | 1.14 | 155.8 | 10.76 | 3.53 | 3.74 | 0.10 | 0.41 | 3.73 | 79.0 |
| sf_bcs | 1.26 | 162.7 | 11.19 | 3.79 | 3.91 | 0.02 | 0.08 | 4.20 | 81.3 |
| fs_wcs | 1.14 | 151.1 | 10.64 | 3.68 | 3.67 | 0.03 | 1.98 | 3.68 | 75.6 |
| fs_wcs | 1.26 | 157.8 | 11.07 | 3.95 | 3.84 | 0.01 | 0.41 | 4.17 | 77.9 |
| fs_bcs | 1.14 | 151.2 | 10.64 | 3.68 | 3.67 | 0.03 | 2.01 | 3.69 | 75.6 |
| fs_bcs | 1.26 | 157.8 | 11.07 | 3.95 | 3.84 | 0.01 | 0.41 | 4.17 | 77.9 |

The supply current's worst case is 162.7 uA at sf_wcs, 1.26 V, against the table's 220 uA.
The pmos switch's share is at most 2.51 % and the nmos switch's 0.13 %, against 5 %.

## Sizing against the dc bench

| point | figure | sizing | bench | sizing against bench |
|---|---|---|---|---|
| tt, 1.14 V | supply current | 160.0 uA | 153.3 uA | +4.4 % |
| tt, 1.14 V | reference | 10.49 uA | 10.71 uA | -2.1 % |
| tt, 1.14 V | tails (I_b) | 3.67 uA | 3.61, 3.71 uA | +1.7 %, -1.1 % |
| tt, 1.14 V | floating current | 3.83 uA | 3.71 uA | +3.2 % |
| tt, 1.14 V | output current | 82.8 uA | 77.1 uA | +7.4 % |
| ff_wcs, 1.26 V | supply current | 159.4 uA | 161.8 uA | -1.5 % |
| ff_wcs, 1.26 V | reference | 11.00 uA | 11.35 uA | -3.1 % |
| ff_wcs, 1.26 V | floating current | 4.54 uA | 4.79 uA | -5.2 % |
| ff_wcs, 1.26 V | output current | 78.3 uA | 78.0 uA | +0.4 % |
| ss_wcs, 1.14 V | supply current | 168.4 uA | 151.7 uA | +11.0 % |
| ss_wcs, 1.14 V | floating current | 3.54 uA | 3.12 uA | +13.6 % |
| ss_wcs, 1.14 V | output current | 90.8 uA | 79.0 uA | +14.9 % |
| ss_wcs, 1.14 V | pmos switch share | 3.72 % | 2.48 % | +50 % |

Sizing finds the quiescent output current where its translinear stacks balance, from the
tables' Vgs at each device's current and body bias. The stacks sit in moderate
inversion, where a millivolt of error in a Vgs moves the balance by several percent, so
sizing reads the output current up to 15 % high, on the safe side for the budget. A
switch in weak inversion takes about 35 % more of its tail for each 10 mV of its
reference, so the switch share's 50 % is about 13 mV of Vref,p; sizing reads it high too.
A first sizing was 20 % to 34 % off the bench at ff_wcs, 1.26 V and ss_wcs, 1.14 V; the
causes and the mends are in the review table, OA-4.

## Using the block in your own bench

You can drop the block into a bench of your own without nodesets and without ngspice
options. At tt and the eight extreme corners, at 1.14 V and 1.26 V, ngspice's own steps
(transient fallback off) find the operating point of a unity-gain buffer at 0.15, 0.5 and
0.85 VDD, an inverting unity-gain amplifier (10 kOhm and 10 kOhm) at mid-supply and a
buffer whose loop is broken for ac at INN (1 GH and 1 F), with V(OUT) within 0.19 mV of
its level in all 90 (tests/test_plain_benches.py). The project's own benches carry no
nodeset either.

The kit's npn13G2 model heats itself, and in most runs ngspice prints "The temperature
limiting function received NaN" for the folding npn pair. ngspice repairs that once a run.
In a probe at 1.17 V, 1.20 V and 1.23 V (between the table's supplies) one of 45 runs
found no operating point for that reason (the broken-loop buffer at ss_wcs, 1.23 V). If
your bench meets it, add `.option rshunt=1e12`, which ties every node to ground through
1 TOhm (1 pA at 1.2 V, far below every branch current). The cause is in the model, not
in the circuit, and the table's 18 points need no option.

The block had two operating points at low supply before the switch references were held
by their enable npns (review table, DR-26): ngspice's source stepping walks up the
supply, and below about 0.5 V the pmos switch latched on through the two-sided
interlock, so the stepping stalled at the fold (0.43 V to 0.55 V by MOS corner).

## loop bench

`blocks/rr_opamp/benches/loop.sp` measures the loop gain of the unity-gain buffer by
Middlebrook's double injection at the feedback wire, which breaks no dc path: six buffers,
a voltage and a current injection at each of 0.15, 0.5 and 0.85 VDD. With Tv = -v(OUT) /
v(INN) from the voltage injection and Ti = i(OUT) / i(INN) from the current injection, each
current taken into its own side of the break, T = (Tv Ti - 1) / (Tv + Ti + 2). It prints
gain_db (at 0.1 Hz, mid-supply), and ugf_mhz and pm_deg at each common mode; a loop gain
that crosses unity more than once prints pm_deg = 0. signoff runs it with RL = 10 kOhm
and open.

| figure | points | least | greatest | row |
|---|---|---|---|---|
| gain_db (RL 10 kOhm) | 18 | 82.7 dB (ff_wcs, 1.26 V) | 91.7 dB | >= 65 dB |
| ugf_mhz | 108 | 12.5 MHz (mid, ss_wcs, 1.14 V, RL 10 kOhm) | 26.6 MHz (0.15 VDD, ff_bcs, 1.26 V, RL 10 kOhm) | >= 10 MHz |
| pm_deg | 108 | 65.6 deg (0.15 VDD, fs_wcs, 1.14 V, RL open) | 76.5 deg (mid, sf_bcs, 1.26 V, RL 10 kOhm) | >= 55 deg |

The figures are from `signoff run signoff/rr_opamp.toml` on the schematic. Every point
crosses unity once. The cross-check (tests/test_loop_bench.py) sets the probe beside a
broken-loop ac run at tt, 1.2 V (the loop opened at INN by a 1 GH inductor, the ac source
fed through 1 F, both elements of the test): 88.33 dB against 88.33 dB, UGF within 0.5 %
and phase margin within 1.2 deg at the three common modes. The broken loop leaves INN's
load off OUT, so it reads the phase margin slightly high. A two-pole stand-in gives the
hand figures (UGF within 0.02 %, phase margin within 0.04 deg), and a resonant one prints
pm_deg = 0. A stand-in whose INN draws current (10 kOhm and 0.5 pF) and whose output
stage has 10 kOhm gives its closed-form loop gain with RL 10 kOhm and open, within
0.01 dB, 0.04 % and 0.01 deg. Ti must be taken with each current into its own side,
since with the opposite sign the same stand-in reads 74.15 dB for 33.98 dB with RL open.

The fault cc_quarter (tests/faults/cc_quarter.patch) keeps one of the four units of each
Miller array: the phase margin falls to -4.0 deg to 23.3 deg in signoff's run, and the row
fails at all 108 points.

## Sizing against the loop bench

Sizing gives the loop at the loop bench's three common modes in two ways. The pole
estimate takes each pair's gm, the share of its signal current that the fold node passes
to the cascode, the second stage's gain A2 at OUT = Vcm, the fold nodes' and fold
mirrors' poles, the output pole p2, the Rz zero and the pole of Rz / 2 with C1; it shows
where each pole sits. The nodal analysis solves the signal path as a circuit: both
pairs with their tail nodes, the folding nodes, both cascoded mirrors, which the floating
pair joins, the class-AB pair, the output devices, both Miller paths and the load, every
device with its gm, gds, gmb and gate and junction capacitances from the tables (review
table, OA-9). The UGF and phase-margin requirements read the nodal figures.

The pole estimate puts the -135 deg point 1.5 to 2.4 times too high: it left out the
junction capacitances (the pmos pair's drains alone add 28 fF a side), it took each
cascoded mirror as one pole where its diode closes a loop through the cascode, and it left
out the signal that crosses from one mirror to the other through the floating pair. The
nodal analysis holds the bench's -135 deg point within 19 % at six points; it also
carries the class-AB loop, whose own gain and phase margin it gives by breaking that loop
at tcd (see "The class-AB loop"):

| point | Vcm | UGF, nodal | UGF, bench | PM, nodal | PM, bench | -135 deg, poles | -135 deg, nodal | -135 deg, bench |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 0.15 VDD | 24.8 | 25.1 | 73.8 | 72.0 | 78.6 | 55.2 | 50.7 |
| tt, 1.2 V | 0.5 VDD | 12.5 | 13.4 | 76.9 | 76.0 | 85.0 | 40.8 | 41.2 |
| tt, 1.2 V | 0.85 VDD | 16.9 | 21.8 | 77.3 | 75.0 | 102.6 | 61.2 | 55.6 |
| ss_wcs, 1.14 V | 0.15 VDD | 24.0 | 23.1 | 72.2 | 71.4 | 75.5 | 51.1 | 45.5 |
| ss_wcs, 1.14 V | 0.5 VDD | 12.3 | 12.5 | 77.6 | 75.8 | 90.4 | 41.6 | 37.8 |
| ss_wcs, 1.14 V | 0.85 VDD | 16.2 | 19.2 | 77.9 | 75.6 | 101.5 | 61.7 | 51.6 |

Frequencies are in MHz and phase margins in degrees, RL 10 kOhm. The bench's UGF and
phase margin are signoff's: `signoff sim signoff/rr_opamp.toml loop --corner tt
--schematic --at vdd=1.2 --at rl=10k` at tt, 1.2 V, and signoff's run at ss_wcs, 1.14 V.
Its -135 deg point is read in a copy of the deck by tests/test_loop_bench.py, which gives
the same UGF and phase margin and holds the nodal UGF within 20 %, the phase margin within
6 deg and the -135 deg point within 30 % at these six points. The nodal UGF reads 22.5 %
low at 0.85 VDD, tt, past the test's bar, a listed miss (henlay:sizing:loop_ugf); the
phase margin reads up to 2.3 deg high, and the -135 deg point up to 19 % high.

## The class-AB loop

Each output device carries one of its 30 fingers as a sense device (MSN on NG, MSP1 to MSP3
on PG), so In' and Ip' are a thirtieth of the output currents. Two stacks of nmos diodes
hold Vgs(MT1 at In') + Vgs(MT2 at Ip') and Vgs(MT3 at In' + Ip' + Ih) + Vgs(MT4 at Ih); MT1
with MT3 and MT2 with MT4 are matched. In weak inversion that is In' Ip' = Ih (In' + Ip' +
Ih): at quiescent In' = Ip' = (1 + sqrt 2) Ih, and as one device takes the load the other
falls towards Ih. The pair MCL/MCR compares the stacks and, through its mirror load, sets
tcd, which drives MVNS (the nmos replica's feed) and through MCX and MCND MVPS (the pmos
replica's feed); the replica stacks set the floating pair's gates. Ih comes from MIH on the
bias line pb. The stacks sit in moderate inversion, so the quiescent current is above
the weak-inversion law's (77 uA against about 62 uA at tt, 1.14 V) and the least output
current stays near 60 % of it.

The loop's own gain is 25 dB to 28 dB and its phase margin 62 deg or more (sizing's nodal
analysis at every corner, supply and common mode). A 2 nA step into tcd on the schematic
overshoots by 2.8 % (tt, 1.14 V), 4.4 % (ss_wcs, 1.14 V) and 2.3 % (ff_bcs, 1.26 V). The
pair's tail is 0.25 uA: at 4 uA the loop crossed unity near 12 MHz and a step overshot by
49 %. With the mirror load the loop, not the replica feeds, sets the quiescent current:
MIH 20 % wider raised it by 21 %, MVNS 20 % wider by 0.6 %.

## thd bench

`blocks/rr_opamp/benches/thd.sp` runs the inverting unity-gain amplifier (10 kOhm and
10 kOhm, INP at mid-supply) with RL = 10 kOhm and CL = 5 pF to mid-supply and a 0.8 Vpp
sine at 10 kHz, and writes one coherent record of OUT: 2 us of settling, then one cycle at
1,024 points. signoff's post script `blocks/rr_opamp/benches/fft.py` checks that the record
is coherent and prints thd_db and hd2_dbc to hd9_dbc from a single-bin DFT at each
harmonic. The record agrees with one of 8 cycles after 1 ms within 0.001 dB, and with
ngspice's own fourier within 0.003 dB; a run takes about 2 s on the schematic. The deck
reads only its sources and OUT.

From `signoff run signoff/rr_opamp.toml` on the schematic, THD is -98.8 dB to -100.5 dB at
the 18 points against the table's -60 dB. The fault classab_min_removed
(tests/faults/classab_min_removed.patch) removes MIH: the loop then drives In' Ip' to 0,
the output stage loses its bias and THD rises to between 0.2 dB and 20.4 dB at all 18
points, so the row fails.

## The class-AB study

`make classab-study` (outside CI) runs the thd bench, the schematic-only
`blocks/rr_opamp/benches/schematic/thd_currents.sp` (the least output-device current over
the record) and a quiescent operating point, with and without MIH at every point and
without each other device of the loop at tt and ss_wcs, 1.14 V. From its run on the
committed netlist:

| case | point | THD (dB) | quiescent (uA) | least output current (uA) |
|---|---|---|---|---|
| intact | tt, 1.14 V | -99.1 | 77.1 | 47.04 |
| without MIH | tt, 1.14 V | 2.9 | 0.0 | 0.00 |
| intact | tt, 1.26 V | -99.6 | 79.4 | 49.73 |
| without MIH | tt, 1.26 V | 3.9 | 0.0 | 0.00 |
| intact | ss_wcs, 1.14 V | -99.8 | 79.0 | 47.67 |
| without MIH | ss_wcs, 1.14 V | 1.2 | 0.0 | 0.00 |
| intact | ss_wcs, 1.26 V | -100.4 | 81.5 | 50.65 |
| without MIH | ss_wcs, 1.26 V | 1.4 | 0.0 | 0.00 |
| intact | ss_bcs, 1.14 V | -99.8 | 79.0 | 47.67 |
| without MIH | ss_bcs, 1.14 V | 1.2 | 0.0 | 0.00 |
| intact | ss_bcs, 1.26 V | -100.5 | 81.5 | 50.64 |
| without MIH | ss_bcs, 1.26 V | 1.5 | 0.0 | 0.00 |
| intact | ff_wcs, 1.14 V | -99.2 | 75.9 | 46.80 |
| without MIH | ff_wcs, 1.14 V | 7.9 | 0.0 | 0.01 |
| intact | ff_wcs, 1.26 V | -100.0 | 78.0 | 49.23 |
| without MIH | ff_wcs, 1.26 V | 12.9 | 0.0 | 0.01 |
| intact | ff_bcs, 1.14 V | -99.3 | 75.9 | 46.80 |
| without MIH | ff_bcs, 1.14 V | 7.9 | 0.0 | 0.01 |
| intact | ff_bcs, 1.26 V | -100.1 | 78.0 | 49.23 |
| without MIH | ff_bcs, 1.26 V | 12.9 | 0.0 | 0.01 |
| intact | sf_wcs, 1.14 V | -99.5 | 79.0 | 48.80 |
| without MIH | sf_wcs, 1.14 V | 19.5 | 0.0 | 0.00 |
| intact | sf_wcs, 1.26 V | -100.2 | 81.3 | 51.50 |
| without MIH | sf_wcs, 1.26 V | 12.6 | 0.0 | 0.00 |
| intact | sf_bcs, 1.14 V | -99.5 | 79.0 | 48.79 |
| without MIH | sf_bcs, 1.14 V | 20.4 | 0.0 | 0.00 |
| intact | sf_bcs, 1.26 V | -100.3 | 81.3 | 51.50 |
| without MIH | sf_bcs, 1.26 V | 12.9 | 0.0 | 0.00 |
| intact | fs_wcs, 1.14 V | -98.8 | 75.6 | 45.54 |
| without MIH | fs_wcs, 1.14 V | 0.2 | 0.1 | 0.00 |
| intact | fs_wcs, 1.26 V | -99.2 | 77.8 | 48.20 |
| without MIH | fs_wcs, 1.26 V | 0.4 | 0.1 | 0.00 |
| intact | fs_bcs, 1.14 V | -98.9 | 75.6 | 45.54 |
| without MIH | fs_bcs, 1.14 V | 0.2 | 0.1 | 0.00 |
| intact | fs_bcs, 1.26 V | -99.3 | 77.8 | 48.20 |
| without MIH | fs_bcs, 1.26 V | 0.4 | 0.1 | 0.00 |

With each other device of the loop removed in turn (28 devices, at tt and ss_wcs, 1.14 V):

| removed | THD | quiescent | what happens |
|---|---|---|---|
| MSN, MSNA, MSP1, MSPD, MT3, MT4, MCL, MCD, MNR1, MNR2, MPR1 | -91 dB to -96 dB | 280 uA to 520 uA | the loop loses its sense of one side and runs the stage up |
| MCND | -95.6 dB, -97.2 dB | 213 uA, 164 uA | MVPS loses the diode that sets its gate |
| MSNB, MSP3 | -65 dB to -82 dB | 41 uA to 42 uA | MT3 loses part of its current; the least output current falls to 0.3 uA to 3.6 uA |
| MSND, MSP2, MSPA, MT1, MT2, MCR, MCT, MCM | -48 dB to +4 dB | 0 uA to 36 uA | the loop cuts the output stage's bias |
| MABN, MABP, MCX, MVPS, MVNS (ss_wcs) | -97.7 dB to -99.7 dB | 76 uA to 79 uA | the loop still holds the output through the other feed |

Three runs found no operating point: without MVNS at tt, without MT1 and without MPR2 at
ss_wcs. The study writes its table to build/classab_study/table.md.

## startup and interlock benches

`blocks/rr_opamp/benches/startup.sp` ramps every supply and input from 0 V in 1 us and in
1 ms with uic, three buffers at 0.1, 0.5 and 0.9 VDD, each on a supply of its own, and
20 us after the ramp sets each buffer's V(OUT) - V(INP) and supply current beside its
operating point at the final values. `blocks/rr_opamp/benches/schematic/startup_currents.sp`
runs the same ramps and sets the reference current and both tails beside the operating
point. It also prints, for each buffer, the largest current during the ramp in the switch
that should be off (wrong_switch_ua): the pmos switch at 0.1 VDD, the nmos switch at
0.9 VDD, and at 0.5 VDD, where both should be off, the lesser of the two at each instant.
Neither deck carries a nodeset, because under uic ngspice takes nodesets as the
transient's first point (review table, OA-10). A run whose transient stops prints no
figure.

From `signoff run signoff/rr_opamp.toml` on the schematic, all 36 runs finish:

| figure | least | greatest | row |
|---|---|---|---|
| iref_ua | 10.41 uA | 11.35 uA | 5 to 20 uA |
| vout_dev_mv | 0.005 mV | 0.203 mV | within 50 mV |
| idd_dev_pct | -0.033 % | +0.044 % | within 5 % |
| tail_dev_pct | -0.001 % | +0.000 % | within 10 % |
| wrong_switch_ua | 0.00001 uA | 0.230 uA (0.5 VDD, ss_bcs, 1 ms) | at most 0.35 uA |

The wrong switch's current at each corner, supply and ramp, for the buffers at 0.1, 0.5
and 0.9 VDD:

| corner | VDD (V) | 1 us: 0.1 / 0.5 / 0.9 VDD (uA) | 1 ms: 0.1 / 0.5 / 0.9 VDD (uA) |
|---|---|---|---|
| tt | 1.14 | 0.0001 / 0.0053 / 0.0024 | 0.0003 / 0.0977 / 0.0034 |
| tt | 1.26 | 0.0001 / 0.0033 / 0.0024 | 0.0003 / 0.0977 / 0.0034 |
| ss_wcs | 1.14 | 0.0000 / 0.0063 / 0.0006 | 0.0001 / 0.1997 / 0.0062 |
| ss_wcs | 1.26 | 0.0000 / 0.0038 / 0.0006 | 0.0001 / 0.1997 / 0.0067 |
| ss_bcs | 1.14 | 0.0000 / 0.0064 / 0.0006 | 0.0001 / 0.2304 / 0.0078 |
| ss_bcs | 1.26 | 0.0000 / 0.0039 / 0.0006 | 0.0001 / 0.2304 / 0.0084 |
| ff_wcs | 1.14 | 0.0002 / 0.0057 / 0.0075 | 0.0014 / 0.0355 / 0.0080 |
| ff_wcs | 1.26 | 0.0002 / 0.0036 / 0.0076 | 0.0014 / 0.0355 / 0.0082 |
| ff_bcs | 1.14 | 0.0002 / 0.0059 / 0.0075 | 0.0014 / 0.0436 / 0.0080 |
| ff_bcs | 1.26 | 0.0002 / 0.0038 / 0.0076 | 0.0014 / 0.0436 / 0.0081 |
| sf_wcs | 1.14 | 0.0001 / 0.0152 / 0.0013 | 0.0007 / 0.1256 / 0.0014 |
| sf_wcs | 1.26 | 0.0001 / 0.0098 / 0.0013 | 0.0007 / 0.1256 / 0.0015 |
| sf_bcs | 1.14 | 0.0001 / 0.0157 / 0.0013 | 0.0007 / 0.1490 / 0.0014 |
| sf_bcs | 1.26 | 0.0001 / 0.0101 / 0.0013 | 0.0007 / 0.1490 / 0.0015 |
| fs_wcs | 1.14 | 0.0000 / 0.0018 / 0.0042 | 0.0001 / 0.0650 / 0.0071 |
| fs_wcs | 1.26 | 0.0000 / 0.0011 / 0.0043 | 0.0001 / 0.0650 / 0.0071 |
| fs_bcs | 1.14 | 0.0000 / 0.0018 / 0.0042 | 0.0001 / 0.0796 / 0.0071 |
| fs_bcs | 1.26 | 0.0000 / 0.0011 / 0.0043 | 0.0001 / 0.0795 / 0.0071 |

`blocks/rr_opamp/benches/schematic/interlock.sp` ramps VDD from 0 V to 1.26 V over 1 ms with the
inputs at 0.1, 0.5 and 0.9 VDD and prints, for each, the largest current both 3x-mirror
switches carry at once: at most 0.230 uA (mid-supply, ss_bcs, at VDD = 0.78 V), against
the project's row of 0.35 uA, a tenth of I_b. At 0.1 and 0.9 VDD it stays under 0.01 uA.

### The switches while VDD ramps

Below about 0.5 V the folding stage does not conduct, so neither input pair can take its
tail, and a switch whose reference is live takes it instead. Each switch reference is
therefore fed through an npn on the folding base vb: QE (with the sink MEN and the
mirror MEP) feeds MRNS, and QRP stands over MRPS. vb rides on VDD until QB conducts, so
the references start at Vbe plus the knee of the sink under the npn, about 0.72 V, when
the folding stage and the rail pairs already conduct. The interlock is one-sided (MILP
alone): a conducting nmos switch pulls the pmos switch's reference to VDD. A two-sided
interlock is a latch, and its state flipped while VDD ramped (review table, DR-25).

| corner (1.14 V, 1 ms ramp) | references start, sizing | references start, ramp | rail pairs start, sizing | pmos pair at 0.1 VDD, ramp | nmos pair at 0.9 VDD, ramp |
|---|---|---|---|---|---|
| tt | 0.726 V | 0.722 V | 0.523 V | 0.462 V | 0.516 V |
| ss_wcs | 0.734 V | 0.730 V | 0.617 V | 0.514 V | 0.552 V |
| ff_bcs | 0.720 V | 0.716 V | 0.434 V | 0.404 V | 0.471 V |
| sf_wcs | 0.734 V | 0.730 V | 0.572 V | 0.442 V | 0.515 V |
| fs_bcs | 0.719 V | 0.717 V | 0.477 V | 0.485 V | 0.520 V |

A reference starts when its enable sink passes half its final current; a pair starts
when it carries half its tail's final current. Sizing's rail-pair start is the larger of
the folding stage's gate stack and each pair's Vgs plus its tail's knee over 0.9; it is
the folding stage everywhere. The ramp figures come from single-buffer runs of the
schematic; tests/test_switch_hold.py repeats the tt row.

## offset bench and make mc

`blocks/rr_opamp/benches/offset.sp` runs the unity-gain buffer at mid-supply with RL =
10 kOhm and CL = 5 pF to mid-supply, one .op a mismatch sample, and prints:

| figure | meaning |
|---|---|
| offset_mv | V(OUT) - V(INP), mV: the offset row judges mean +- 3 sigma of 40 samples |
| idd_ua | supply current from the bench's own source, uA: the row offset_bias_live wants each sample at 60 uA or more |

A sample whose bias did not start draws well under 10 uA, against about 110 to 250 uA
live, so it fails offset_bias_live by name instead of reading as an offset of hundreds
of mV. The deck reads no device and no inner net, so it runs on the extracted block
unchanged.

`blocks/rr_opamp/benches/offset_rails.sp` prints the offset at 0.15 VDD (offset_low_mv)
and 0.85 VDD (offset_high_mv) from the same seed, for information: there one pair carries
the input at four times its tail. It is not a signoff bench: it would more than double
the offset row's time in CI, and no row of the table reads it. make mc runs it.

signoff's run of the schematic (40 samples a point, seeds 1 to 40, the kit's mismatch
libraries at each corner) meets the offset row at all 18 points; the three-sigma figure
is about the mean:

| point | mean (mV) | 3 sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|
| tt, 1.14 V | -0.145 | 4.32 | -4.47 | +4.18 |
| tt, 1.26 V | -0.146 | 4.39 | -4.54 | +4.25 |
| ss_wcs, 1.14 V | -0.149 | 4.09 | -4.24 | +3.95 |
| ss_wcs, 1.26 V | -0.157 | 4.21 | -4.37 | +4.05 |
| ss_bcs, 1.14 V | -0.150 | 4.09 | -4.24 | +3.94 |
| ss_bcs, 1.26 V | -0.157 | 4.21 | -4.37 | +4.05 |
| ff_wcs, 1.14 V | -0.097 | 4.52 | -4.62 | +4.43 |
| ff_wcs, 1.26 V | -0.090 | 4.56 | -4.65 | +4.47 |
| ff_bcs, 1.14 V | -0.102 | 4.52 | -4.63 | +4.42 |
| ff_bcs, 1.26 V | -0.094 | 4.56 | -4.66 | +4.47 |
| sf_wcs, 1.14 V | -0.154 | 4.37 | -4.52 | +4.21 |
| sf_wcs, 1.26 V | -0.152 | 4.42 | -4.57 | +4.27 |
| sf_bcs, 1.14 V | -0.155 | 4.37 | -4.52 | +4.21 |
| sf_bcs, 1.26 V | -0.153 | 4.42 | -4.57 | +4.26 |
| fs_wcs, 1.14 V | -0.125 | 4.27 | -4.39 | +4.14 |
| fs_wcs, 1.26 V | -0.130 | 4.37 | -4.50 | +4.24 |
| fs_bcs, 1.14 V | -0.128 | 4.27 | -4.39 | +4.14 |
| fs_bcs, 1.26 V | -0.133 | 4.37 | -4.50 | +4.23 |

Every one of the 720 samples drew 115.1 uA to 194.6 uA (offset_bias_live, judged at
every corner as the offset row is). The
planted fault half_width_input (one device of the nmos pair at half width, in the pair
primitive's source) fails the row at all 18 points in signoff's run: the mean offset
moves to -10.8 mV to -11.5 mV (-11.13 mV at tt, 1.14 V and 1.26 V), mean - 3 sigma to
-15.1 mV to -16.1 mV. In closed form, the narrow device needs n UT ln 2 = 1.28 x
25.85 mV x 0.693 = 23.0 mV more Vgs for the same current in weak inversion (n from the
pair's gm/Id of 30.1 /V at tt), and the nmos pair gives gm_n / gm_in = 0.496 of the
input at mid-supply: 11.4 mV, against the bench's shift of 11.0 mV from the intact
mean. INP is
the gate of the narrow half, so V(OUT) sits below V(INP). The patch makes the schematic
and the layout alike, so the kit's LVS passes it (tests/test_half_width_fault.py).

The supply current spreads widely under mismatch: make mc's samples give a sigma of
about 21 uA about a mean of 160 uA, and 10 of 500 pass 220 uA at each of its points. The
class-AB loop's sense and replica devices (L = 0.2 um) hold most of it (review table,
OA-13); the supply row of the table is judged without mismatch, and the spread is a
row of signoff/pending.

### Sizing against the bench

Sizing's offset (review table, DR-9) sums (gm_i / gm_in)^2 A_VT^2 / (W L) over the
two pairs, the top sources and the bottom sinks, two devices a pair.
tests/test_offset_bench.py holds it against the bench on 40 samples, and against a
second simulation for its three largest terms:

| check | sizing | bench | bar |
|---|---|---|---|
| sigma at tt, 1.2 V | 1.387 mV | 1.455 mV (mean -0.146 mV) | ratio 0.65 to 1.38 (chi-square, 99.9 %) |
| sigma at ff_wcs, 1.26 V (sizing's worst) | 1.448 mV | 1.521 mV (mean -0.090 mV) | as above |
| bottom sinks alone: offset against dVT(A) - dVT(B) | gm ratio 0.955 | slope 0.921 | within 15 % |
| top sources alone | 0.587 | 0.585 | within 15 % |
| nmos pair alone | 0.496 | 0.499 | within 15 % |

For the second simulation the kit's mismatch is off (mm_ok=0) on every kit device but
the two halves of one pair, and the test reads the threshold shift the kit drew for each
half: the offset against their difference is a straight line whose slope is that pair's
gm over gm_in. A term wrong by a factor of 2 moves its slope by a factor of 1.4. With
mm_ok=0 on every device, two seeds give the same offset, +0.043 mV at tt, 1.2 V.

Devices outside sizing's four terms add little: mismatch on all 62 MOS devices of the top
cell alone gave a sigma of 0.036 mV, and on the npns, resistors and capacitors alone
0.095 mV (40 samples each at tt, 1.2 V). On 40 samples a sigma is known to about 11 %:
seeds 41 to 120 gave 1.148 mV at tt, 1.2 V, and make mc's 500 give 1.281 mV.

### make mc

You run `make mc` outside CI (JOBS=N sets the workers). It draws 500 samples, seeds 1 to
500, at tt 1.2 V and at sizing's worst point, ff_wcs 1.26 V, and writes build/mc/table.md,
build/mc/histogram.svg and each point's samples.csv (every sample, a failed one with its
error). The table below is its own output.

<!-- make mc: begin (written by blocks/rr_opamp/benches/montecarlo.py) -->

Made by make mc (500 samples a point, seeds 1 to 500, on rr_opamp.spice); the histogram is build/mc/histogram.svg.

| point | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | yield within 6 mV | worst sample (mV) | dead or failed | 0.15 VDD: mean, sigma (mV) | 0.85 VDD: mean, sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 500 | +0.013 | 1.281 | -3.83 | +3.86 | 99.8 % | -4.25 (seed 17) | 1 | -0.023, 0.994 | +0.104, 1.075 |
| ff_wcs, 1.26 V | 500 | +0.082 | 1.337 | -3.93 | +4.09 | 100.0 % | -4.40 (seed 17) | 0 | -0.005, 1.015 | +0.203, 1.087 |

<!-- make mc: end -->

The one failed sample at tt, 1.2 V (seed 147) finds no operating point (review table,
OA-14); it counts as a miss, so the yield is 499 of 500, and every live sample lies within
the limit. Near the rails the sigma is lower than at mid-supply, since the pair that
carries the input there runs at four times its tail and gm_in is 1.7 to 1.9 times the
mid-supply figure; sizing's 0.05 V and 1.15 V labels give 0.75 and 1.15 mV against make
mc's 0.99 and 1.08 mV at tt, 1.2 V.

## Not built yet

The gmcm, noise, psrr and swing benches, the block's own xschem symbol, its layout and
its extraction are rows of `signoff/pending`. The block fails the stretch row on
input-referred noise, and has no noise bench yet.

With the primitives extracted, the loop fails the unity-gain-frequency row at ss with
rppd and MIM at wcs, 1.14 V. The dc and startup benches are not yet run at the
crossings.
