rr_opamp thd bench: inverting unity gain, 0.8 Vpp at 10 kHz, coherent record of OUT

* Set the record: settle, then whole cycles at a power-of-2 count of points. The loop
* settles to -150 dBc in 0.1 us at every corner tried, and a max step of one record step
* keeps the harmonics within -150 dBc of a run at a quarter of that step.
.param fsig=10k settle=2u cycles=1 points=1024
.param step={cycles/(fsig*points)}
.param stop={(ceil(settle/step) + points - 1)*step}
.csparam cycles={cycles}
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

* Save from 0 s: ngspice's first point after a later start lies past it, and linearize
* would extrapolate the record's first sample
.save v(out)
.tran {step} {stop} 0 {step}

.control
* Fail rather than take the state of the transient fallback
optran 1 1 1 0 0 0
run

* Write the record only from a transient that reached its end
let last = length(time) - 1
if time[last] > const.stop*(1 - 1e-9)
  * Take the last points of the equally spaced grid
  linearize v(out)
  let last = length(time) - 1
  let first = last - const.points + 1
  let when = time[first, last]
  let vout = v(out)[first, last]
  setscale when

  * Write the header, then time and v(out)
  echo "cycles $&cycles points $&points" > thd_record.txt
  set appendwrite
  set wr_singlescale
  wrdata thd_record.txt vout
else
  echo thd: the transient stopped before its end
end
.endc
.end
