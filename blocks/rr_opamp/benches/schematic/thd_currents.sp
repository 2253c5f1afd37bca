rr_opamp thd currents bench: least output-device current over the thd bench's record

* Set the record as the thd bench does
.param fsig=10k settle=2u cycles=1 points=1024
.param step={cycles/(fsig*points)}
.param stop={(ceil(settle/step) + points - 1)*step}
.csparam points={points}
.csparam stop={stop}

* Feed the supply, mid-supply and the sine; signoff sets vdd, the models and the cells
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig 0 sin({vdd/2} 0.4 {fsig})

* Close the inverting unity-gain loop, loaded to mid-supply
Rin sig inn 10k
Rf inn out 10k
Xdut vdd 0 mid inn out rr_opamp
RL out mid 10k
CL out mid 5p

* Save the output devices' currents from 0 s, as the thd bench saves OUT
.save @n.xdut.xmpo.nsg13_lv_pmos[ids] @n.xdut.xmno.nsg13_lv_nmos[ids]
.tran {step} {stop} 0 {step}

.control
* Fail rather than take the state of the transient fallback
optran 1 1 1 0 0 0
run

* Take the lesser output-device current at each point of the record, then its least
* value, but only from a transient that reached its end (a stopped run prints none)
let last = length(time) - 1
if time[last] > const.stop*(1 - 1e-9)
  linearize
  let last = length(time) - 1
  let first = last - const.points + 1
  let out_p_ua = 1e6*abs(@n.xdut.xmpo.nsg13_lv_pmos[ids][first, last])
  let out_n_ua = 1e6*abs(@n.xdut.xmno.nsg13_lv_nmos[ids][first, last])
  let lesser = (out_p_ua + out_n_ua - abs(out_p_ua - out_n_ua))/2
  let imin_out_ua = vecmin(lesser)
  print imin_out_ua
else
  echo thd currents: the transient stopped before its end
end
.endc
.end
