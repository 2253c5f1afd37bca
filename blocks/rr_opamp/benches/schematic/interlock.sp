rr_opamp interlock bench: both current switches against a slow VDD ramp

* Ramp supplies and inputs over 1 ms; signoff sets vdd, the models and the cells
Vdd1 vdd1 0 dc {vdd} pwl(0 0 1m {vdd})
Vdd2 vdd2 0 dc {vdd} pwl(0 0 1m {vdd})
Vdd3 vdd3 0 dc {vdd} pwl(0 0 1m {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
Vin1 in1 0 dc {0.1*vdd} pwl(0 0 1m {0.1*vdd})
Vin2 in2 0 dc {0.5*vdd} pwl(0 0 1m {0.5*vdd})
Vin3 in3 0 dc {0.9*vdd} pwl(0 0 1m {0.9*vdd})

* Mark the end of the run: 1 V only once the transient reaches it
Vend done 0 dc 0 pwl(0 0 1.02m 1)

Xs1 vdd1 0 in1 out1 out1 rr_opamp
RL1 out1 mid 10k
CL1 out1 0 5p
Xs2 vdd2 0 in2 out2 out2 rr_opamp
RL2 out2 mid 10k
CL2 out2 0 5p
Xs3 vdd3 0 in3 out3 out3 rr_opamp
RL3 out3 mid 10k
CL3 out3 0 5p

.save v(done) v(vdd1) v(vdd2) v(vdd3)
.save @n.xs1.xmswn.nsg13_lv_nmos[ids] @n.xs1.xmswp.nsg13_lv_pmos[ids]
.save @n.xs2.xmswn.nsg13_lv_nmos[ids] @n.xs2.xmswp.nsg13_lv_pmos[ids]
.save @n.xs3.xmswn.nsg13_lv_nmos[ids] @n.xs3.xmswp.nsg13_lv_pmos[ids]
.save @n.xs1.xmnt.nsg13_lv_nmos[ids] @n.xs1.xmpt.nsg13_lv_pmos[ids]
.save @n.xs2.xmnt.nsg13_lv_nmos[ids] @n.xs2.xmpt.nsg13_lv_pmos[ids]
.save @n.xs3.xmnt.nsg13_lv_nmos[ids] @n.xs3.xmpt.nsg13_lv_pmos[ids]
.tran 10n 1.02m 0 1u uic

.control
optran 1 1 1 0 0 0
run

* Take the lesser switch current at each instant, then its largest value, but only from
* a transient that reached its end (a stopped run prints none)
let last = length(time) - 1
if v(done)[last] > 0.999
  let switch_n = abs(@n.xs1.xmswn.nsg13_lv_nmos[ids])
  let switch_p = abs(@n.xs1.xmswp.nsg13_lv_pmos[ids])
  let both1 = 1e6*(switch_n + switch_p - abs(switch_n - switch_p))/2
  let switch_n = abs(@n.xs2.xmswn.nsg13_lv_nmos[ids])
  let switch_p = abs(@n.xs2.xmswp.nsg13_lv_pmos[ids])
  let both2 = 1e6*(switch_n + switch_p - abs(switch_n - switch_p))/2
  let switch_n = abs(@n.xs3.xmswn.nsg13_lv_nmos[ids])
  let switch_p = abs(@n.xs3.xmswp.nsg13_lv_pmos[ids])
  let both3 = 1e6*(switch_n + switch_p - abs(switch_n - switch_p))/2
  meas tran interlock_ua max both1
  meas tran peak_s max_at both1
  meas tran peak_vdd find v(vdd1) at=peak_s
  let tail_n_ua = 1e6*abs(@n.xs1.xmnt.nsg13_lv_nmos[ids][last])
  let tail_p_ua = 1e6*abs(@n.xs1.xmpt.nsg13_lv_pmos[ids][last])
  print tail_n_ua tail_p_ua
  meas tran interlock_ua max both2
  meas tran peak_s max_at both2
  meas tran peak_vdd find v(vdd2) at=peak_s
  let tail_n_ua = 1e6*abs(@n.xs2.xmnt.nsg13_lv_nmos[ids][last])
  let tail_p_ua = 1e6*abs(@n.xs2.xmpt.nsg13_lv_pmos[ids][last])
  print tail_n_ua tail_p_ua
  meas tran interlock_ua max both3
  meas tran peak_s max_at both3
  meas tran peak_vdd find v(vdd3) at=peak_s
  let tail_n_ua = 1e6*abs(@n.xs3.xmnt.nsg13_lv_nmos[ids][last])
  let tail_p_ua = 1e6*abs(@n.xs3.xmpt.nsg13_lv_pmos[ids][last])
  print tail_n_ua tail_p_ua
else
  echo interlock: the transient stopped before its end
end
.endc
.end
