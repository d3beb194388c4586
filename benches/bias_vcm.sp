reecap bias cell and common-mode reference: power-down current, release, mirror current, VCM and its wake settling

.param tclk=45.4545n
.param trel=300n
.csparam vdd_value={vdd}
.csparam trel_value={trel}
.csparam tclk_value={tclk}

* supplies, one for each block so that each one's power-down current is seen alone
vvdd_bias vdd_bias 0 {vdd}
vvdd_vcm vdd_vcm 0 {vdd}
vvdd_load vdd_load 0 {vdd}

* reference current from its own supply
vbias_supply bias_supply 0 {vdd}
iref bias_supply ibias 10u

* power-down released at trel; the wake window stays open up to the first sampling edge,
* one cycle of boost charging and four of track after the release
vpd pd_source 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rpd pd_source pd 100
vwake wake_source 0 pwl(0 0 {trel} 0 {trel+100p} {vdd} {trel+5*tclk} {vdd} {trel+5*tclk+100p} 0)
rwake wake_source wake 100

xbias ibias ibc pd 0 vdd_bias 0 bias_cell
xvcm vcm pd wake 0 vdd_vcm 0 vcm_gen

* next stage of the bias cell: the comparator's pmos diode
xdiode ibc ibc vdd_load vdd_load sg13_lv_pmos w=4u l=1u

* next stage of vcm: both top plates (2.39 pf at wcs), through the top-plate switches,
* which close in power-down and on track, and open in between; in power-down vcm and
* the top plates sit on vss
vtopsw topsw_source 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {trel+tclk+0.2n} 0 {trel+tclk+0.3n} {vdd}
+ {trel+5*tclk} {vdd} {trel+5*tclk+100p} 0)
rtopsw topsw_source topsw 100
xtopp_a vcm topsw topp_mid 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopp_b topp_mid topsw topp 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopn_a vcm topsw topn_mid 0 sg13_lv_nmos w=8u l=0.13u ng=2
xtopn_b topn_mid topsw topn 0 sg13_lv_nmos w=8u l=0.13u ng=2
ctopp topp 0 2.39p
ctopn topn 0 2.39p

.control
set num_threads=1
save v(vcm) v(pd) v(wake) v(topsw) i(vvdd_bias) i(vvdd_vcm) i(vvdd_load)
tran 0.1n 2000n

let vthird = vdd_value / 3
let tsample = trel_value + 5 * tclk_value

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

* mirror up: from the release to 95 % of the settled current; a missing crossing
* leaves the 1 s preset
let ibc_level = 0.95 * ibc_final
let tibc = 1
meas tran tibc when i(vvdd_load)=$&ibc_level fall=1 td=$&trel_value
let ibc_up_ns = 1e9 * (tibc - trel_value)
print ibc_up_ns

* vcm against vdd/3, on the divider alone
meas tran vcm_final avg v(vcm) from=1800n to=1990n
let vcm_err_pct = 100 * (vcm_final / vthird - 1)
print vcm_err_pct

* vcm at the first sampling edge after the release, with the wake leg
meas tran vcm_sample find v(vcm) at=$&tsample
let vcm_wake_err_pct = 100 * abs(vcm_sample / vthird - 1)
print vcm_wake_err_pct
.endc
.end
