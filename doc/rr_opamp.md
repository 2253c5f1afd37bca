# rr_opamp: design description

The library is proved on a 1.2 V BiCMOS rail-to-rail op-amp with ports VDD, VSS, INP,
INN and OUT. Its specification's table is the locked `signoff/rr_opamp.limits.toml`, and
the project's own start-up rows are in `signoff/rr_opamp.toml`. Nothing of the block is
built yet, so every row is on `signoff/pending`.

This page holds the rules the design must keep, so that you draw each part with them.
They come from the plan and from the findings of the review table
(`doc/design_review.rst`), whose ids are given in parentheses.

## Bias
- A beta multiplier (constant gm) with an rppd string and a start-up device, about
  10 uA of reference current.
- It has a zero-current state. The startup bench ramps VDD from 0 V in 1 us and in 1 ms
  with uic, at every corner and at 1.14 V and 1.26 V, and the reference current after the
  ramp must lie between 5 uA and 20 uA (row startup_iref, DR-10, SR-2).
- The offset bench prints each mismatch sample's reference current, so that a dead
  sample is named and not read as offset (DR-10).

## Input stage
- An nmos pair and a pmos pair in parallel, each with a tail of I_b, in a common-centroid
  layout. A current switch steers the tail of the pair that turns off near a rail into a
  1:3 mirror (drawn 2:6) that adds 3 I_b to the other tail.
- Mid-supply lies at least 50 mV inside the window where both pairs conduct, at 1.14 V
  and every corner; sizing tabulates both edges. The takeover gm ratio comes from gm/Id
  tables, not from the square law (DR-1).
- Interlock: the two current switches never conduct at the same time, at any VDD from
  0 V up to 1.26 V. The two 3x mirrors otherwise close a positive loop of gain
  9 a_n a_p (a: the share of its tail a switch takes), which passes 1 below about 0.9 V
  at ss and can hold the tails at high current up to 1.14 V. Sizing shows the loop gain
  below 1 at every corner and supply, with the interlock in place (SR-1).
- After a VDD ramp, the supply current and each tail current equal their .op values at
  the same input common mode (0.1 VDD, 0.5 VDD and 0.9 VDD): within 5 % and 10 % (rows
  startup_idd and startup_tails). The buffer's output follows its input within 50 mV
  (row startup_vout, SR-2).

## Folding, class-AB output, compensation
- Every fixed folding source carries at least 2 I_b plus the minimum branch current at
  every corner (DR-2).
- The folding npn keeps Vbc under 0.45 V at ff_wcs with the nmos output at its minimum
  current (DR-8).
- The class-AB loop sets its minimum current by one device; the thd bench runs with and
  without it at tt and ss_wcs, 1.14 V, before any layout (DR-6).
- Miller compensation by two cmim arrays: GBW = gm_in / (2 pi (Cc,p + Cc,n)); p2 >= 2.5
  GBW at the worst corner (DR-7).
- Offset: (gm_i / gm_in)^2 sigma^2(VT,i) summed over every device, 3 sigma <= 4.9 mV
  (DR-9).
