# henlay: review table

One row per finding of the plan's design review ("henlay: design review of the plan",
findings DR-1 to DR-11). Each row says what the finding is, and what covers it now: a
test or run of the project, or the step of the plan and the pending row that waits for it
(`signoff/pending`). A row is closed only by a test or a run that exists.

| finding | what it is | covered now by | waits for |
|---|---|---|---|
| DR-1 | Mid-supply lies outside the window where both input pairs conduct (5u/1u pair, ss, 1.14 V: 0.42-0.52 V), so the binding benches run on one pair. | Nothing yet: no sizing code. | Step 5a: sizing tabulates both window edges per corner and supply and requires mid-supply 50 mV inside at 1.14 V; the dc bench prints both tail currents. Pending: `henlay:sizing`, `henlay:bench:dc`, `rr_opamp:spec:supply_current`. |
| DR-2 | Folding branches starve once the 3x mirror takes over (each active input device carries 2 I_b). | Nothing yet. | Step 5a: sizing asserts every fixed folding source >= 2 I_b + the minimum branch current at every corner; the benches print branch currents. Pending: `henlay:sizing`, `rr_opamp:spec:dc_gain`, `rr_opamp:spec:thd`. |
| DR-3 | A centroid check at 5 nm fails correct cells unless matched rows are mirror-symmetric; a 1:3 mirror with one reference unit can't share a centroid. | Tests: `tests/test_mirror_simple.py` (every units x ratio set from 1-6 x 1-8 is a palindrome with the right counts or is refused naming `units` and `ratio`; the drawn reference and output centroids are equal; the 3x mirror is drawn 2:6). Sweep: `tests/cases/mirror_simple.toml` keeps 1:3, 1:1 and 3:1 as expected errors, checked by `make` (henlay/build.py). | The placement checker that reads the GDS (step 2, `henlay:check:placement`). |
| DR-4 | The checker can't name internal nets of cascodes, can't judge rppd strings by one centroid, and gives ring cells no group. | Nothing yet: no placement checker. | Steps 2-4: LayoutToNetlist naming, string and ring rules. Pending: `henlay:check:placement`, `henlay:cell:mirror_cascode`, `henlay:cell:rppd_string`, `henlay:cell:ring_substrate`, `henlay:fault:ring_gap`. |
| DR-5 | xschem's batch defaults write the netlist to $HOME with the top .subckt commented out; sized variants have no subcircuit or symbol. | In part: each sweep cell has a SPICE subcircuit and an xschem symbol that includes it; `tests/test_views.py` netlists a schematic that places a symbol in batch mode with an empty HOME and checks the instance line and the included subcircuit's ports. `.ci/run` makes $HOME/.xschem. | Step 5a: the generated rr_opamp.sch, netlisted with `set top_is_subckt 1`, and the test that reads its first .subckt line as `rr_opamp VDD VSS INP INN OUT`. Pending: `henlay:sizing`. |
| DR-6 | Removing the class-AB minimum-current device may leave THD unchanged, so the fault is never caught. | Nothing yet. | Step 5b: the thd bench with and without the device at tt and ss_wcs, 1.14 V, before layout. Pending: `henlay:bench:classab_study`, `henlay:fault:classab_min_removed`. |
| DR-7 | The two Miller arrays add (the output gates move together), which halves GBW if each is sized alone; C1 lowers p2. | Nothing yet. | Step 5a: pole split with Cc,p + Cc,n and C1, p2 >= 2.5 GBW at the worst corner; step 7 fault cc_quarter. Pending: `henlay:sizing`, `rr_opamp:spec:unity_gain_frequency`, `rr_opamp:spec:phase_margin`, `henlay:fault:cc_quarter`. |
| DR-8 | The folding npn saturates at ff_wcs when the NMOS output gate is low (Vbc 0.55-0.65 V). | Nothing yet. | Step 5a: sizing holds Vbc < 0.45 V at ff_wcs with the NMOS output at I_min; loop and thd benches print the npn reverse current. Pending: `henlay:sizing`, `henlay:bench:loop`, `henlay:bench:thd`. |
| DR-9 | The offset budget leaves out the folding sinks, which add about 10 mV 3 sigma in weak inversion. | Nothing yet. | Step 5a-5b: sizing sums (gm_i / gm_in)^2 sigma^2(VT,i) over every device; target 3 sigma <= 4.9 mV. Pending: `henlay:sizing`, `henlay:bench:offset`, `rr_opamp:spec:offset`. |
| DR-10 | Start-up is never exercised: every bench starts from .op, and a dead mismatch sample reads as offset. | In part: `signoff/rr_opamp.toml` carries four binding start-up rows (reference current, output, supply current and tail currents against .op, both ramps, both supplies, every corner), open on the pending list until the bench exists. | Step 5a: the startup bench; step 5b: the offset bench prints each sample's reference current. Pending: `henlay:bench:startup`, `rr_opamp:spec:startup_iref`, `rr_opamp:spec:startup_vout`, `rr_opamp:spec:startup_idd`, `rr_opamp:spec:startup_tails`, `henlay:bench:offset`. |
| DR-11 | CI time: about 1,650 op-amp runs would take CI past 60 min on 2 cores; steps 5 and 6 are several items each. | In part: the CI of this step ran in 1 min 17 s on this machine (`.ci/run` on a clean clone, 8 cores, 2 LVS workers); the steps are split 5a-5c and 6a-6d. | Step 6d: one offset sample and one thd run timed on the extracted netlist. Pending: `henlay:bench:times`. |
