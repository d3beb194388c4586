reecap top-plate leakage: every device on one top plate, switches open, V_top swept

.include $ROOT/circuits/comparator.sp

* supplies; VCM held at its value, as the divider holds it between tracks
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm 0 {vdd/3}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* the p side in a bit trial: top-plate and input switches open, msb arm on
* VREF, the other arms on VSS, the input at the top of the range
vtop top 0 0
vin vin 0 {0.5+0.45}
xdac vin 0 0 top vcm 0 vref vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd cdac_half

* comparator between its trials, its n input on the plate
xbias ibias ibc 0 vdd 0 bias_cell
xcomp vcm top ibc vdd 0 comp vdd 0 comparator

.save v(top) i(vtop) i(vcm)
+ @n.xdac.xtop.nsg13_lv_nmos[ids] @n.xdac.xtop.nsg13_lv_nmos[ijd]
+ @n.xdac.xtop_p.nsg13_lv_pmos[ids] @n.xdac.xtop_p.nsg13_lv_pmos[ijs]
+ @n.xcomp.xcore.xm2a.nsg13_lv_pmos[igd] @n.xcomp.xcore.xm2a.nsg13_lv_pmos[igs]
+ @n.xcomp.xcore.xm2a.nsg13_lv_pmos[igb]
+ @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igd] @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igs]
+ @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igb]

.dc vtop -0.4 1.0 0.025

.control
run
* current into the plate (pA): the total, and by device; below VCM each flows
* into the plate: nmos-stack channel from VCM, pmos drain junction from its
* well, comparator gate from its channel
let pa = 1e12
let total = i(vtop)*pa
let nmos_channel = abs(@n.xdac.xtop.nsg13_lv_nmos[ids])*pa
let nmos_junction = abs(@n.xdac.xtop.nsg13_lv_nmos[ijd])*pa
let pmos_channel = abs(@n.xdac.xtop_p.nsg13_lv_pmos[ids])*pa
let pmos_junction = abs(@n.xdac.xtop_p.nsg13_lv_pmos[ijs])*pa
let comp_gate = abs(@n.xcomp.xcore.xm2a.nsg13_lv_pmos[igd] + @n.xcomp.xcore.xm2a.nsg13_lv_pmos[igs]
+ + @n.xcomp.xcore.xm2a.nsg13_lv_pmos[igb] + @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igd]
+ + @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igs] + @n.xcomp.xcore.xm2b.nsg13_lv_pmos[igb])*pa
set width = 200
print v(top) total nmos_channel nmos_junction pmos_channel pmos_junction comp_gate
.endc

.end
