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

* comparator in reset between its decisions, its n input on a copy of the
* plate's voltage so that its gate current is read apart
etopc topc_copy 0 top 0 1
vtopc topc_copy topc 0
xbias ibias ibc 0 0 vdd 0 bias_cell
xcomp vcm topc ibc 0 0 comp vdd 0 comparator

.save v(top) i(vtop) i(vtopc)
+ @n.xdac.xtop.nsg13_lv_nmos[ids] @n.xdac.xtop.nsg13_lv_nmos[ijd]
+ @n.xdac.xtop_p.nsg13_lv_pmos[ids] @n.xdac.xtop_p.nsg13_lv_pmos[ijd]

.dc vtop -0.4 1.0 0.025

.control
run
* current into the plate (pA): the total, the switch side alone, and of that
* the nmos stack's channel from VCM and the drain junctions of both switches;
* then the comparator. Below about 0.3 nA the totals are at the solver's
* resolution, while the device currents are not
let pa = 1e12
let total = (i(vtop) + i(vtopc))*pa
let switches = i(vtop)*pa
let nmos_channel = abs(@n.xdac.xtop.nsg13_lv_nmos[ids])*pa
let nmos_junction = abs(@n.xdac.xtop.nsg13_lv_nmos[ijd])*pa
let pmos_channel = abs(@n.xdac.xtop_p.nsg13_lv_pmos[ids])*pa
let pmos_junction = abs(@n.xdac.xtop_p.nsg13_lv_pmos[ijd])*pa
let comparator = i(vtopc)*pa
set width = 200
print v(top) total switches nmos_channel nmos_junction pmos_channel pmos_junction comparator
.endc

.end
