rr_opamp startup bench: VDD ramped from 0 V, then the buffer against its operating point

* Ramp supplies and inputs for the transient; the dc values serve the operating point
Vdd1 vdd1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdd2 vdd2 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdd3 vdd3 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
Vin1 in1 0 dc {0.1*vdd} pwl(0 0 {tramp} {0.1*vdd})
Vin2 in2 0 dc {0.5*vdd} pwl(0 0 {tramp} {0.5*vdd})
Vin3 in3 0 dc {0.9*vdd} pwl(0 0 {tramp} {0.9*vdd})

* Mark the end of the run: 1 V only once the transient reaches it
Vend done 0 dc 0 pwl(0 0 {tramp + 20u} 1)

* Buffers at 0.1, 0.5 and 0.9 VDD, each on a supply of its own
Xs1 vdd1 0 in1 out1 out1 rr_opamp
RL1 out1 mid 10k
CL1 out1 0 5p
Xs2 vdd2 0 in2 out2 out2 rr_opamp
RL2 out2 mid 10k
CL2 out2 0 5p
Xs3 vdd3 0 in3 out3 out3 rr_opamp
RL3 out3 mid 10k
CL3 out3 0 5p

* Keep nodesets out: under uic ngspice takes them as the transient's first point, so the
* ramp would start from the live state (review table, OA-10).
.save v(done) v(out1) v(out2) v(out3) v(in1) v(in2) v(in3) i(vdd1) i(vdd2) i(vdd3)
.tran 10n {tramp + 20u} 0 {min(tramp/200, 1u)} uic

.control
optran 1 1 1 0 0 0
run
let last = length(time) - 1
let fin_done = v(done)[last]
let fin_dev1 = v(out1)[last] - v(in1)[last]
let fin_dev2 = v(out2)[last] - v(in2)[last]
let fin_dev3 = v(out3)[last] - v(in3)[last]
let fin_idd1 = -i(vdd1)[last]
let fin_idd2 = -i(vdd2)[last]
let fin_idd3 = -i(vdd3)[last]

* Take the operating point at the final values, then print each common mode's figures,
* but only from a transient that reached its end (a stopped run prints none)
op
if tran1.fin_done > 0.999
  let vout_dev_mv = 1e3*tran1.fin_dev1
  let idd_dev_pct = 100*(tran1.fin_idd1/(-i(vdd1)) - 1)
  print vout_dev_mv idd_dev_pct
  let vout_dev_mv = 1e3*tran1.fin_dev2
  let idd_dev_pct = 100*(tran1.fin_idd2/(-i(vdd2)) - 1)
  print vout_dev_mv idd_dev_pct
  let vout_dev_mv = 1e3*tran1.fin_dev3
  let idd_dev_pct = 100*(tran1.fin_idd3/(-i(vdd3)) - 1)
  print vout_dev_mv idd_dev_pct
else
  echo startup: the transient stopped before its end
end
.endc
.end
