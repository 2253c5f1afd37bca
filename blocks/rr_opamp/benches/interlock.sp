rr_opamp interlock bench: both current switches against a slow VDD ramp
* The unity-gain buffer at mid-supply, RL = 10 kOhm to mid-supply and CL = 5 pF, its
* supply and input ramped from 0 V to their final values over 1 ms with uic. The two
* 3x-mirror current switches must never conduct together: the bench prints the largest
* current they carry at the same time, the lesser of the two at each instant, and the
* VDD where it peaks.
* signoff sets vdd, the models and the cells.

Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1m {vdd/2})
Vin inp 0 dc {vdd/2} pwl(0 0 1m {vdd/2})

* Mark the end of the run: 1 V only once the transient reaches it
Vend done 0 dc 0 pwl(0 0 1.02m 1)
Xdut vdd 0 inp out out rr_opamp
RL out mid 10k
CL out 0 5p

* Tie every node to ground through 1 TOhm
.option rshunt=1e12

.save v(done) v(vdd) v(out) @n.xdut.xmswn.nsg13_lv_nmos[ids] @n.xdut.xmswp.nsg13_lv_pmos[ids]
.save @n.xdut.xmnt.nsg13_lv_nmos[ids] @n.xdut.xmpt.nsg13_lv_pmos[ids]
.tran 10n 1.02m 0 1u uic

.control
optran 1 1 1 0 0 0
run

* Take the lesser switch current at each instant, then its largest value, but only from
* a transient that reached its end (a stopped run prints none)
let last = length(time) - 1
if v(done)[last] > 0.999
  let switch_n = abs(@n.xdut.xmswn.nsg13_lv_nmos[ids])
  let switch_p = abs(@n.xdut.xmswp.nsg13_lv_pmos[ids])
  let both = 1e6*(switch_n + switch_p - abs(switch_n - switch_p))/2
  meas tran interlock_ua max both
  meas tran peak_s max_at both
  meas tran peak_vdd find v(vdd) at=peak_s
  let tail_n_ua = 1e6*abs(@n.xdut.xmnt.nsg13_lv_nmos[ids][last])
  let tail_p_ua = 1e6*abs(@n.xdut.xmpt.nsg13_lv_pmos[ids][last])
  print tail_n_ua tail_p_ua
else
  echo interlock: the transient stopped before its end
end
.endc
.end
