comparator input offset, one mismatch sample a run

.include $ROOT/circuits/bias_cell.sp
.include $ROOT/circuits/comp_phases.sp
.include $ROOT/circuits/comp_core.sp
.include $ROOT/circuits/sr_latch.sp
.include $ROOT/circuits/comparator.sp

.param vdiff=0
.csparam vdd_value={vdd}

* supply, reference current, common mode
* each step starts from power-up: the operating point of the latch in reset
* fails at some corners and samples, and a failed step must not steer the search
vvdd vdd 0 pwl(0 0 1n {vdd})
iref 0 ibias dc 10u
vcm cm 0 {vdd/3}
vpd pd 0 0

* differential input set by the search
vdp srcp cm dc {vdiff/2}
vdn srcn cm dc {-vdiff/2}
rsrcp srcp inp 100
rsrcn srcn inn 100
ctopp inp 0 2.2p
ctopn inn 0 2.2p

* one decision: clkc rises at 15 ns, through 100 ohm with 100 ps edges; the offsets
* are those of an edge at 20 ns or 30 ns within one search step (6.1 uV), and an
* edge at 10 ns, before the power-up has settled, moves them by up to 24 uV
vclkc clkc_source 0 pulse(0 {vdd} 15n 100p 100p 22.6273n 45.4545n)
rclkc clkc_source clkc 100
cwclkc clkc 0 10f

xbias ibias ibc pd 0 vdd 0 bias_cell
xcmp inp inn ibc clkc pd comp vdd 0 comparator
ccomp comp 0 10f

.control
set num_threads=1
save v(comp)
let vhalf = vdd_value / 2

* binary search for the input where the decision flips, 14 steps over +-50 mV;
* each step ends 12 ns after the clock edge, while the clock is still high: a
* decision 2 uV from the offset takes 3.2 ns at tt. The output step, 100 ps, is
* also ngspice's largest internal step; at 20 ps that cap set 2000 points a step.
* The tolerances are the configuration's; against 20 ps, 32 of the 40 offsets at
* tt are equal and 8 are one search step (6.1 uV) lower
let low = -50m
let high = 50m
let step = 0
let simulated = 0
repeat 14
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 100p 27n uic
  if length(time) > 10
    let simulated = simulated + 1
  end
  let vcomp = v(comp)[length(v(comp)) - 1]
  if vcomp > vhalf
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

* the figure is printed only when every step simulated
if simulated = 14
  let vos_mv = 1e3 * (low + high) / 2
  print vos_mv
else
  echo comp_offset: $&simulated of 14 search steps simulated
end
.endc
.end
