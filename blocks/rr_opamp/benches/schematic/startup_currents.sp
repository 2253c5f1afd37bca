rr_opamp startup currents bench: the schematic's bias, tails and switches after a VDD ramp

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
.save v(done)
.save @n.xs1.xmb3.nsg13_lv_pmos[ids] @n.xs2.xmb3.nsg13_lv_pmos[ids] @n.xs3.xmb3.nsg13_lv_pmos[ids]
.save @n.xs1.xmnt.nsg13_lv_nmos[ids] @n.xs2.xmnt.nsg13_lv_nmos[ids] @n.xs3.xmnt.nsg13_lv_nmos[ids]
.save @n.xs1.xmpt.nsg13_lv_pmos[ids] @n.xs2.xmpt.nsg13_lv_pmos[ids] @n.xs3.xmpt.nsg13_lv_pmos[ids]
.save @n.xs1.xmswp.nsg13_lv_pmos[ids] @n.xs2.xmswn.nsg13_lv_nmos[ids] @n.xs2.xmswp.nsg13_lv_pmos[ids]
.save @n.xs3.xmswn.nsg13_lv_nmos[ids]
.tran 10n {tramp + 20u} 0 {min(tramp/200, 1u)} uic

.control
optran 1 1 1 0 0 0
run
let last = length(time) - 1
let fin_done = v(done)[last]
let fin_iref1 = @n.xs1.xmb3.nsg13_lv_pmos[ids][last]
let fin_iref2 = @n.xs2.xmb3.nsg13_lv_pmos[ids][last]
let fin_iref3 = @n.xs3.xmb3.nsg13_lv_pmos[ids][last]
let fin_tn1 = @n.xs1.xmnt.nsg13_lv_nmos[ids][last]
let fin_tn2 = @n.xs2.xmnt.nsg13_lv_nmos[ids][last]
let fin_tn3 = @n.xs3.xmnt.nsg13_lv_nmos[ids][last]
let fin_tp1 = @n.xs1.xmpt.nsg13_lv_pmos[ids][last]
let fin_tp2 = @n.xs2.xmpt.nsg13_lv_pmos[ids][last]
let fin_tp3 = @n.xs3.xmpt.nsg13_lv_pmos[ids][last]

* Take the switch that should be off in each buffer over the whole ramp: the pmos switch
* at 0.1 VDD, the lesser of the two at 0.5 VDD, the nmos switch at 0.9 VDD
let wrong1 = 1e6*abs(@n.xs1.xmswp.nsg13_lv_pmos[ids])
let swn2 = 1e6*abs(@n.xs2.xmswn.nsg13_lv_nmos[ids])
let swp2 = 1e6*abs(@n.xs2.xmswp.nsg13_lv_pmos[ids])
let wrong2 = (swn2 + swp2 - abs(swn2 - swp2))/2
let wrong3 = 1e6*abs(@n.xs3.xmswn.nsg13_lv_nmos[ids])
let fin_wrong1 = vecmax(wrong1)
let fin_wrong2 = vecmax(wrong2)
let fin_wrong3 = vecmax(wrong3)

* Take the operating point at the final values, then print each common mode's figures,
* but only from a transient that reached its end (a stopped run prints none)
op
if tran1.fin_done > 0.999
  let iref_ua = 1e6*abs(tran1.fin_iref1)
  let tail_dev_pct = 100*(abs(tran1.fin_tn1)/abs(@n.xs1.xmnt.nsg13_lv_nmos[ids]) - 1)
  print iref_ua tail_dev_pct
  let tail_dev_pct = 100*(abs(tran1.fin_tp1)/abs(@n.xs1.xmpt.nsg13_lv_pmos[ids]) - 1)
  let wrong_switch_ua = tran1.fin_wrong1
  print tail_dev_pct wrong_switch_ua
  let iref_ua = 1e6*abs(tran1.fin_iref2)
  let tail_dev_pct = 100*(abs(tran1.fin_tn2)/abs(@n.xs2.xmnt.nsg13_lv_nmos[ids]) - 1)
  print iref_ua tail_dev_pct
  let tail_dev_pct = 100*(abs(tran1.fin_tp2)/abs(@n.xs2.xmpt.nsg13_lv_pmos[ids]) - 1)
  let wrong_switch_ua = tran1.fin_wrong2
  print tail_dev_pct wrong_switch_ua
  let iref_ua = 1e6*abs(tran1.fin_iref3)
  let tail_dev_pct = 100*(abs(tran1.fin_tn3)/abs(@n.xs3.xmnt.nsg13_lv_nmos[ids]) - 1)
  print iref_ua tail_dev_pct
  let tail_dev_pct = 100*(abs(tran1.fin_tp3)/abs(@n.xs3.xmpt.nsg13_lv_pmos[ids]) - 1)
  let wrong_switch_ua = tran1.fin_wrong3
  print tail_dev_pct wrong_switch_ua
else
  echo startup currents: the transient stopped before its end
end
.endc
.end
