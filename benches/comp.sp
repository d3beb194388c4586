comparator decision time, noise estimate and static current

.include $ROOT/circuits/bias_cell.sp
.include $ROOT/circuits/comp_phases.sp
.include $ROOT/circuits/comp_core.sp
.include $ROOT/circuits/sr_latch.sp
.include $ROOT/circuits/comparator.sp

.param tclk=45.4545n
.csparam vdd_value={vdd}

* supply, reference current, common mode
* the run starts from power-up: the operating point of the latch in reset
* is not found at every corner
vvdd vdd 0 pwl(0 0 1n {vdd})
iref 0 ibias dc 10u
vcm cm 0 {vdd/3}
vpd pd 0 0

* differential input, +1 mV and -1 mV on alternate decisions, switched during reset
vdp srcp cm dc 0.5m pulse(0.5m -0.5m 35n 100p 100p 45.3545n 90.909n)
vdn srcn cm dc -0.5m pulse(-0.5m 0.5m 35n 100p 100p 45.3545n 90.909n)
rsrcp srcp inp 100
rsrcn srcn inn 100
ctopp inp 0 2.2p
ctopn inn 0 2.2p

* clkc rises near 10.05 ns + k tclk, fed like the converter's clock through 100 ohm
* with 100 ps edges into the comparator's clock pin and its wire
vclkc clkc_source 0 pulse(0 {vdd} 10n 100p 100p 22.6273n {tclk})
rclkc clkc_source clkc 100
cwclkc clkc 0 10f

xbias ibias ibc pd 0 vdd 0 bias_cell
xcmp inp inn ibc clkc pd comp vdd 0 comparator

* next-stage input and wire
ccomp comp 0 10f

* noise copy of the core held in the integration phase (rst and stb low),
* on its own supply so that it does not count in the static current
vvddnoise vddnoise 0 {vdd}
vnoisep noisep cm dc 0 ac 1
rnoisep noisep ninp 100
rnoisen cm ninn 100
cnoisep ninp 0 2.2p
cnoisen ninn 0 2.2p
xbiasnoise ibiasnoise ibcnoise pd 0 vddnoise 0 bias_cell
inoiseref 0 ibiasnoise dc 10u
xcorenoise ninp ninn ibcnoise 0 0 noiseoutp noiseoutn vddnoise 0 comp_core
cnoiseoutp noiseoutp 0 1f
cnoiseoutn noiseoutn 0 1f

.control
set num_threads=1
save v(comp) v(clkc) v(xcmp.rst) v(xcmp.stb) v(xcmp.xcore.latm) v(xcmp.xcore.latn) i(vvdd)
tran 10p 192n uic

let vhalf = vdd_value / 2

* decisions are timed from the clkc crossings at the comparator's pin; a
* missing clock edge leaves the 1 s preset, which fails the figure below
let edge2 = 1
let edge3 = 1
meas tran edge2 when v(clkc)=$&vhalf rise=3
meas tran edge3 when v(clkc)=$&vhalf rise=4

* a missing crossing leaves the 1 s preset, so a wrong or absent decision fails
let trise = 1
let tfall = 1
meas tran trise when v(comp)=$&vhalf rise=1 td=$&edge2
meas tran tfall when v(comp)=$&vhalf fall=1 td=$&edge3
let tdec_p = trise - edge2
let tdec_n = tfall - edge3

* the decision must hold through the next reset
let hold2 = edge3 - 0.5n
let hold3 = 191.5n
meas tran vhold2 find v(comp) at=$&hold2
meas tran vhold3 find v(comp) at=$&hold3
if vhold2 < vhalf
  let tdec_p = 1
end
if vhold3 > vhalf
  let tdec_n = 1
end
if edge3 > 1m
  let tdec_p = 1
  let tdec_n = 1
end
let tdec_ns = 1e9 * max(tdec_p, tdec_n)
print tdec_ns

* integration time, rst fall to stb rise
let trst = 0
let tstb = 0
meas tran trst when v(xcmp.rst)=$&vhalf fall=1 td=$&edge2
meas tran tstb when v(xcmp.stb)=$&vhalf rise=1 td=$&edge2
let tint_ns = 1e9 * (tstb - trst)
print tint_ns

* static current in reset, late in the last reset phase
meas tran ivdd avg i(vvdd) from=185n to=191n
let i_static_ua = -1e6 * ivdd
print i_static_ua

* noise estimate: .noise of the copy at its balanced operating point in the
* integration phase, output across the nmos latch nodes, referred to the
* differential input; every noise current and the signal see the same node
* impedance, so the ratio holds although the latch is regenerative. integrated
* from 1 khz to 1/(2 tint), the noise bandwidth of an ideal integrator over the
* integration time. reset (kt/c of m12) and regeneration noise are not counted.
let fnb = 1 / (2 * (tstb - trst))
delete all
noise v(xcorenoise.latm, xcorenoise.latn) vnoisep dec 20 1k $&fnb
let noise_uv_est = 1e6 * inoise_total
print noise_uv_est
.endc
.end
