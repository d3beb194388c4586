reecap bias cell and common-mode reference: power-down current, release, mirror current, VCM and its wake settling, the bias cell's idle off and restart, VCM on the low-power divider

.param tclk=45.4545n
.param trel=300n
* bias off for the 33 idle cycles of a low-power frame; LP raised at the same time (the two
* blocks share only PD), a load step on VCM once the low-power divider has settled and
* removed, LP lowered, then power-down again, LP raised in it and a release with LP high
.param toff=2000n
.param ton={toff+33*tclk}
.param tlp=2000n
.param tstep=6000n
.param istep=100n
.param tstepoff=10000n
.param tlpoff=13000n
.param tpd2=13500n
.param trel2=14000n
.param tstop={trel2+5*tclk+100n}
.csparam vdd_value={vdd}
.csparam trel_value={trel}
.csparam tclk_value={tclk}
.csparam toff_value={toff}
.csparam ton_value={ton}
.csparam tlp_value={tlp}
.csparam tstep_value={tstep}
.csparam istep_value={istep}
.csparam tstepoff_value={tstepoff}
.csparam tlpoff_value={tlpoff}
.csparam tpd2_value={tpd2}
.csparam trel2_value={trel2}
.csparam tstop_value={tstop}

* supplies, one for each block so that each one's power-down current is seen alone
vvdd_bias vdd_bias 0 {vdd}
vvdd_vcm vdd_vcm 0 {vdd}
vvdd_load vdd_load 0 {vdd}

* reference current from its own supply
vbias_supply bias_supply 0 {vdd}
iref bias_supply ibias 10u

* power-down released at trel and at trel2; the wake window stays open up to the first
* sampling edge, one cycle of boost charging and four of track after the release
vpd pd_source 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {tpd2} 0 {tpd2+100p} {vdd}
+ {trel2} {vdd} {trel2+100p} 0)
rpd pd_source pd 100
vwake wake_source 0 pwl(0 0 {trel} 0 {trel+100p} {vdd} {trel+5*tclk} {vdd} {trel+5*tclk+100p} 0
+ {trel2} 0 {trel2+100p} {vdd} {trel2+5*tclk} {vdd} {trel2+5*tclk+100p} 0)
rwake wake_source wake 100

* the controller's bias_off: raised at a low-power frame's LSB capture, lowered at the edge
* that starts the next track
voff off_source 0 pwl(0 0 {toff} 0 {toff+100p} {vdd} {ton} {vdd} {ton+100p} 0)
roff off_source off 100

* the macro pin LP, raised once the normal range has settled
vlp lp_source 0 pwl(0 0 {tlp} 0 {tlp+100p} {vdd} {tlpoff} {vdd} {tlpoff+100p} 0 {tpd2} 0 {tpd2+100p} {vdd})
rlp lp_source lp 100

xbias ibias ibc pd off vdd_bias 0 bias_cell
xvcm vcm pd wake lp vdd_vcm 0 vcm_gen

* a load step on VCM, for the low-power divider's output resistance and time constant
istep vcm 0 pwl(0 0 {tstep} 0 {tstep+100p} {istep} {tstepoff} {istep} {tstepoff+100p} 0)

* next stage of the bias cell: the comparator's pmos diode, and the gates of its two tail
* devices on their own supply, drains on their sources: the whole gate capacitance, a little
* more than in saturation, and no current in the diode's supply
xdiode ibc ibc vdd_load vdd_load sg13_lv_pmos w=4u l=1u
vvdd_tail vdd_tail 0 {vdd}
xtail_a vdd_tail ibc vdd_tail vdd_tail sg13_lv_pmos w=4u l=1u
xtail_b vdd_tail ibc vdd_tail vdd_tail sg13_lv_pmos w=4u l=1u

* next stage of vcm: both top plates (2.39 pf at wcs), through the top-plate switches,
* which close in power-down and on track, and open in between; in power-down vcm and
* the top plates sit on vss
vtopsw topsw_source 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {trel+tclk+0.2n} 0 {trel+tclk+0.3n} {vdd}
+ {trel+5*tclk} {vdd} {trel+5*tclk+100p} 0 {tpd2} 0 {tpd2+100p} {vdd} {trel2} {vdd} {trel2+100p} 0
+ {trel2+tclk+0.2n} 0 {trel2+tclk+0.3n} {vdd} {trel2+5*tclk} {vdd} {trel2+5*tclk+100p} 0)
rtopsw topsw_source topsw 100
xtopp_a vcm topsw topp_mid 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopp_b topp_mid topsw topp 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopn_a vcm topsw topn_mid 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopn_b topn_mid topsw topn 0 sg13_lv_nmos w=8u l=0.13u ng=2
ctopp topp 0 2.39p
ctopn topn 0 2.39p

.control
set num_threads=1
save v(vcm) v(pd) v(wake) v(topsw) v(off) v(lp) i(vvdd_bias) i(vvdd_vcm) i(vvdd_load)
* 1 ns largest step: against a 0.1 ns step at ss_cold, the start times read 0.45 ns later (the
* safe side) and VCM within 0.001 %, in a tenth of the time
tran 0.1n $&tstop_value 0 1n

let vthird = vdd_value / 3
* 50 ps before the sampling edge: at the edge itself, where WAKE and the top-plate switches
* fall and kick VCM by about 1 mV within 50 ps, find gave a point inside the kick
let tsample = trel_value + 5 * tclk_value - 50p

* power-down current of each block, after the state is set
let tpd_from = trel_value - 100n
let tpd_to = trel_value - 5n
meas tran ipd_bias avg i(vvdd_bias) from=$&tpd_from to=$&tpd_to
meas tran ipd_vcm avg i(vvdd_vcm) from=$&tpd_from to=$&tpd_to
let i_pd_bias_na = -1e9 * ipd_bias
let i_pd_vcm_na = -1e9 * ipd_vcm
print i_pd_bias_na i_pd_vcm_na

* mirror current into the comparator's diode, settled
meas tran ibc_final avg i(vvdd_load) from=1800n to=1990n
let ibc_ua = -1e6 * ibc_final
let ibc_err_pct = 100 * (ibc_ua / 10 - 1)
print ibc_ua ibc_err_pct

* mirror up: from the release to the current within 5 % of its settled value for good, the
* first time point after the last one outside; a current that never settles gives the end of
* the window, 1500 ns. a first crossing of 95 % read the release edge's sub-nanosecond spike
let inside = abs(i(vvdd_load) / ibc_final - 1) le 0.05
let window = (time gt trel_value) * (time lt 1800n)
let tlast = vecmax(window * (1 - inside) * time)
let later = window * (time gt tlast)
let tup = vecmin(later * time + (1 - later) * 1800n)
let ibc_up_ns = 1e9 * (tup - trel_value)
print ibc_up_ns

* vcm against vdd/3, on the dividers alone, LP low
meas tran vcm_final avg v(vcm) from=1800n to=1990n
let vcm_err_pct = 100 * (vcm_final / vthird - 1)
print vcm_err_pct

* vcm at the first sampling edge after the release, with the wake leg
meas tran vcm_sample find v(vcm) at=$&tsample
let vcm_wake_err_pct = 100 * abs(vcm_sample / vthird - 1)
print vcm_wake_err_pct

* bias cell and the comparator's diode with the bias off, after the state is set
let toff_from = toff_value + 500n
let toff_to = ton_value - 5n
meas tran ioff_bias avg i(vvdd_bias) from=$&toff_from to=$&toff_to
meas tran ioff_diode avg i(vvdd_load) from=$&toff_from to=$&toff_to
let i_off_bias_na = -1e9 * ioff_bias
let i_off_diode_na = -1e9 * ioff_diode
let i_off_na = i_off_bias_na + i_off_diode_na
print i_off_bias_na i_off_diode_na i_off_na

* restart: from OFF's fall to the mirror current within 5 % of its settled value for good, as
* above; a current that never settles gives 300 ns
let trs_to = ton_value + 300n
let trs_end = trs_to + 200n
meas tran ibc_restart_final avg i(vvdd_load) from=$&trs_to to=$&trs_end
let inside = abs(i(vvdd_load) / ibc_restart_final - 1) le 0.05
let window = (time gt ton_value) * (time lt trs_to)
let tlast = vecmax(window * (1 - inside) * time)
let later = window * (time gt tlast)
let tsettled = vecmin(later * time + (1 - later) * trs_to)
let ibc_restart_ns = 1e9 * (tsettled - ton_value)
print ibc_restart_ns

* low-power divider alone: settled VCM against VDD/3 and against VCM with LP low, its current
let tlp_from = tstep_value - 500n
let tlp_to = tstep_value - 1n
meas tran vcm_lp avg v(vcm) from=$&tlp_from to=$&tlp_to
meas tran ivcm_lp avg i(vvdd_vcm) from=$&tlp_from to=$&tlp_to
let vcm_lp_err_pct = 100 * (vcm_lp / vthird - 1)
let vcm_lp_match_pct = 100 * abs(vcm_lp / vcm_final - 1)
let i_vcm_lp_ua = -1e6 * ivcm_lp
print vcm_lp_err_pct vcm_lp_match_pct i_vcm_lp_ua

* largest move of VCM in the 500 ns after LP's rise, the main divider leaving VCM
let tkick_to = tlp_value + 500n
meas tran vcm_kick_max max v(vcm) from=$&tlp_value to=$&tkick_to
meas tran vcm_kick_min min v(vcm) from=$&tlp_value to=$&tkick_to
let vcm_lp_kick_mv = 1e3 * max(abs(vcm_kick_max - vcm_final), abs(vcm_kick_min - vcm_final))
print vcm_lp_kick_mv

* its output resistance from the settled step, and the time to 63 % of the step with the
* decap alone on VCM (top plates switched off); a missing crossing leaves the 1 s preset
let tstep_from = tstepoff_value - 500n
let tstep_to = tstepoff_value - 10n
meas tran vcm_step avg v(vcm) from=$&tstep_from to=$&tstep_to
let vcm_lp_rout_kohm = 1e-3 * (vcm_lp - vcm_step) / istep_value
let vcm_tau_level = vcm_lp - 0.632 * (vcm_lp - vcm_step)
let ttau = 1
meas tran ttau when v(vcm)=$&vcm_tau_level fall=1 td=$&tstep_value
let vcm_lp_tau_ns = 1e9 * (ttau - tstep_value)
print vcm_lp_rout_kohm vcm_lp_tau_ns

* largest move of VCM in the 500 ns after LP's fall, the main divider joining
let tlpoff_from = tlpoff_value - 200n
meas tran vcm_lp_end avg v(vcm) from=$&tlpoff_from to=$&tlpoff_value
let tback_to = tlpoff_value + 500n
meas tran vcm_back_max max v(vcm) from=$&tlpoff_value to=$&tback_to
meas tran vcm_back_min min v(vcm) from=$&tlpoff_value to=$&tback_to
let vcm_main_kick_mv = 1e3 * max(abs(vcm_back_max - vcm_lp_end), abs(vcm_back_min - vcm_lp_end))
print vcm_main_kick_mv

* VCM at the first sampling edge after a release with LP high, with the wake leg
let tsample2 = trel2_value + 5 * tclk_value - 50p
meas tran vcm_sample_lp find v(vcm) at=$&tsample2
let vcm_wake_lp_err_pct = 100 * abs(vcm_sample_lp / vthird - 1)
print vcm_wake_lp_err_pct
.endc
.end
