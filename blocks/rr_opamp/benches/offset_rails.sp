rr_opamp offset near the rails: unity-gain buffer at 0.15 and 0.85 VDD, for information

* Supply, input and load as the offset bench, the input at cm x VDD; make mc sets vdd,
* the models, the sample's seed and the block. Near a rail one pair carries the input at
* four times its tail, so its own mismatch and the folding devices' set the offset.
.param cm = 0.15
Vdd vdd 0 {vdd}
Vin inp 0 {cm*vdd}
Vmid mid 0 {vdd/2}
Xdut vdd 0 inp out out rr_opamp
RL out mid 10k
CL out 0 5p

* Reset after the change of cm: it parses the circuit again and keeps the sample's
* mismatch, and the second op starts afresh, since an op that left the kit's resistors
* at NaN would poison the next one.
.control
optran 1 1 1 0 0 0
op
let offset_low_mv = 1e3*(v(out) - v(inp))
print offset_low_mv
alterparam cm = 0.85
reset
op
let offset_high_mv = 1e3*(v(out) - v(inp))
print offset_high_mv
.endc
.end
