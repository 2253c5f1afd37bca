rr_opamp switches bench: branch currents of the schematic's buffer at mid-supply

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

* Read the kit models' channel currents of the schematic's devices, in uA
let iref_ua = 1e6*abs(@n.xdut.xmb3.nsg13_lv_pmos[ids])
let tail_n_ua = 1e6*abs(@n.xdut.xmnt.nsg13_lv_nmos[ids])
let tail_p_ua = 1e6*abs(@n.xdut.xmpt.nsg13_lv_pmos[ids])
let switch_n_ua = 1e6*abs(@n.xdut.xmswn.nsg13_lv_nmos[ids])
let switch_p_ua = 1e6*abs(@n.xdut.xmswp.nsg13_lv_pmos[ids])
let switch_n_pct = 100*switch_n_ua/tail_n_ua
let switch_p_pct = 100*switch_p_ua/tail_p_ua
let top_a_ua = 1e6*abs(@n.xdut.xtop.xma.nsg13_lv_pmos[ids])
let top_b_ua = 1e6*abs(@n.xdut.xtop.xmb.nsg13_lv_pmos[ids])
let bottom_a_ua = 1e6*abs(@n.xdut.xbot.xma.nsg13_lv_nmos[ids])
let bottom_b_ua = 1e6*abs(@n.xdut.xbot.xmb.nsg13_lv_nmos[ids])
let cascode_a_ua = 1e6*abs(@n.xdut.xmc1.nsg13_lv_pmos[ids])
let cascode_b_ua = 1e6*abs(@n.xdut.xmc2.nsg13_lv_pmos[ids])
let float_ua = 1e6*(abs(@n.xdut.xmfn.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmfp.nsg13_lv_pmos[ids]))
let class_ab_p_ua = 1e6*abs(@n.xdut.xmabp.nsg13_lv_pmos[ids])
let class_ab_n_ua = 1e6*abs(@n.xdut.xmabn.nsg13_lv_nmos[ids])
let out_p_ua = 1e6*abs(@n.xdut.xmpo.nsg13_lv_pmos[ids])
let out_n_ua = 1e6*abs(@n.xdut.xmno.nsg13_lv_nmos[ids])
print iref_ua tail_n_ua tail_p_ua switch_n_ua switch_p_ua switch_n_pct switch_p_pct
print top_a_ua top_b_ua bottom_a_ua bottom_b_ua cascode_a_ua cascode_b_ua float_ua
print class_ab_p_ua class_ab_n_ua out_p_ua out_n_ua
.endc
.end
