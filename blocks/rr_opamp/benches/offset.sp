rr_opamp offset bench: unity-gain buffer at mid-supply, one mismatch sample a run

* Supply, input and load; signoff sets vdd, the models, the sample's seed and the cells
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Vmid mid 0 {vdd/2}
Xdut vdd 0 inp out out rr_opamp
RL out mid 10k
CL out 0 5p

* Read only the bench's own sources and OUT: an extracted netlist renumbers its devices
* (review table, DR-27). A sample whose bias did not start draws well under 10 uA, so
* idd_ua names it instead of its offset reading as hundreds of mV (review table, DR-10).
.control
optran 1 1 1 0 0 0
op
let offset_mv = 1e3*(v(out) - v(inp))
let idd_ua = -1e6*i(vdd)
print offset_mv idd_ua
.endc
.end
