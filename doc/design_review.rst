Design review of the plan: second round
=======================================

Cases found by reading the plan ("henlay: architecture") and the specification's table;
nothing was simulated in the review. Each case that holds for the plan is entered here
with what the project did with it. The first round is in the review table
(docs/review.md, findings DR-1 to DR-11).

Case 1: the two 3x tail mirrors can latch at power-up
-----------------------------------------------------

*Holds for the plan* (architecture, section 6, item 2 and Start-up). Each current switch
takes a share of its own pair's tail, and that tail also receives three times the other
switch's current through the other 1:3 mirror. The two mirrors close a loop of gain
9 a_n a_p, where a_n and a_p are the shares the switches take. Near power-up, the two
window edges cross: with the ss figures of the plan (Vgs,n 0.28 V, Vsg,p 0.42 V, Vds,sat
0.1 V) they meet at VDD = 0.90 V. Below that supply, both switches can take more than
half of their tails at one common mode, so the loop gain passes 2 and the tails run up
until headroom stops them. The high currents widen the steering range, so the state can
last up to 1.14 V. A .op can find the normal state instead, and a bench that prints only
the reference current and the output can read right.

What the project does. The part is not built yet (step 5a). The rule is in the op-amp's
description (docs/rr_opamp.md, "Input stage"): the two switches never conduct together,
at any VDD from 0 V up, by an interlock, and sizing shows the loop gain below 1 at every
corner and supply. The startup bench compares the supply and tail currents after a VDD
ramp with their .op values at three input common modes (rows startup_idd and
startup_tails). Pending rows: henlay:interlock, rr_opamp:spec:startup_idd,
rr_opamp:spec:startup_tails.

Case 2: the startup bench has no limit
--------------------------------------

*Holds for the plan* (architecture, sections 6 to 8). The locked table has no start-up
row, and the plan's configuration adds none, so a reference that stays in its
zero-current state after a 1 ms ramp at ss and 1.14 V would print a wrong current and
output and fail nothing. Every other bench starts from .op, which can converge to the
live state of the same circuit.

What the project does. signoff/rr_opamp.toml carries four binding rows of its own: the
reference current after the ramp (5 uA to 20 uA), V(OUT) - V(INP) of the unity-gain buffer
(-50 mV to 50 mV), and the supply current and each tail current against their .op values
(within 5 % and 10 %). Each holds at every corner, at 1.14 V and 1.26 V, for the 1 us and
the 1 ms ramp. They fail today, as the bench does not exist, and stand on the pending list
(rr_opamp:spec:startup_iref, startup_vout, startup_idd, startup_tails) until it does.
