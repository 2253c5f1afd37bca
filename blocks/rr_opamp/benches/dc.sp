rr_opamp dc bench: unity-gain buffer at mid-supply, RL = 10 kOhm to mid-supply

* Supply, input and load; signoff sets vdd, the models and the cells
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Vmid mid 0 {vdd/2}
Xdut vdd 0 inp out out rr_opamp
RL out mid 10k
CL out 0 5p

.control
* Fail rather than take the state of the transient fallback
optran 1 1 1 0 0 0
op
let idd_ua = -1e6*i(vdd)
let vout = v(out)
print idd_ua vout
.endc
.end
