rr_opamp loop bench: loop gain of the unity-gain buffer by double injection

* Supply, mid-supply reference and the three common modes
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcm1 cm1 0 {0.15*vdd}
Vcm2 cm2 0 {0.5*vdd}
Vcm3 cm3 0 {0.85*vdd}

* Voltage injection: Vv between OUT (y) and INN (x)
Xv1 vdd 0 cm1 xv1 yv1 rr_opamp
Vv1 xv1 yv1 dc 0 ac 1
RLv1 yv1 mid {rl}
CLv1 yv1 0 5p
Xv2 vdd 0 cm2 xv2 yv2 rr_opamp
Vv2 xv2 yv2 dc 0 ac 1
RLv2 yv2 mid {rl}
CLv2 yv2 0 5p
Xv3 vdd 0 cm3 xv3 yv3 rr_opamp
Vv3 xv3 yv3 dc 0 ac 1
RLv3 yv3 mid {rl}
CLv3 yv3 0 5p

* Current injection: 100 uA of ac into OUT (y), which moves OUT by about as much as the
* voltage copies do (1 A would move it by kilovolts and lose the voltage copies' small
* INN in the matrix's rounding); Vi carries the part that goes to INN (x)
Xi1 vdd 0 cm1 xi1 yi1 rr_opamp
Vi1 xi1 yi1 dc 0
Ii1 0 yi1 dc 0 ac 100u
RLi1 yi1 mid {rl}
CLi1 yi1 0 5p
Xi2 vdd 0 cm2 xi2 yi2 rr_opamp
Vi2 xi2 yi2 dc 0
Ii2 0 yi2 dc 0 ac 100u
RLi2 yi2 mid {rl}
CLi2 yi2 0 5p
Xi3 vdd 0 cm3 xi3 yi3 rr_opamp
Vi3 xi3 yi3 dc 0
Ii3 0 yi3 dc 0 ac 100u
RLi3 yi3 mid {rl}
CLi3 yi3 0 5p

.control
* Fail rather than take the state of the transient fallback, whose ac figures are wrong
* below 1 kHz (review table, OA-7)
optran 1 1 1 0 0 0
ac dec 40 0.1 1g

* Take the loop gain of each common mode. Ti = i_y/i_x takes each current into its own
* side of the break: ix into INN and 100u - ix into OUT
let tv = -v(yv1)/v(xv1)
let ix = -i(vi1)
let ti = (100u - ix)/ix
let t1 = (tv*ti - 1)/(tv + ti + 2)
let tdb1 = db(t1)
let tph1 = 180/pi*cph(t1)
let tv = -v(yv2)/v(xv2)
let ix = -i(vi2)
let ti = (100u - ix)/ix
let t2 = (tv*ti - 1)/(tv + ti + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
let tv = -v(yv3)/v(xv3)
let ix = -i(vi3)
let ti = (100u - ix)/ix
let t3 = (tv*ti - 1)/(tv + ti + 2)
let tdb3 = db(t3)
let tph3 = 180/pi*cph(t3)

* Print the dc gain at mid-supply
meas ac gain_db find tdb2 at=0.1

* Print each crossover, its phase margin and the count of unity crossings
let points = length(frequency)
meas ac ugf_hz when tdb1=0 fall=1
meas ac phase_deg find tph1 at=ugf_hz
let above = tdb1 gt 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
if crossings > 1.5
  let pm_deg = 0
end
print ugf_mhz pm_deg crossings
meas ac ugf_hz when tdb2=0 fall=1
meas ac phase_deg find tph2 at=ugf_hz
let above = tdb2 gt 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
if crossings > 1.5
  let pm_deg = 0
end
print ugf_mhz pm_deg crossings
meas ac ugf_hz when tdb3=0 fall=1
meas ac phase_deg find tph3 at=ugf_hz
let above = tdb3 gt 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
if crossings > 1.5
  let pm_deg = 0
end
print ugf_mhz pm_deg crossings
.endc
.end
