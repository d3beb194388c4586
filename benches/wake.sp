reecap wake: power-down current, release, time to the first valid code, and a change to the low-power range and back

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/adc_core.sp
.include $ROOT/circuits/reecap.sp

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p

.param tclk = {1/22e6}
.param trel1 = {2*tclk + 1n}
.param tpd = {trel1 + 12.3*tclk}
.param trel2 = {45*tclk + 1n}
* after the second release: the wake frame's code at the 18th rising edge, then a normal frame in
* whose trials lp rises, a low-power frame of 44 cycles in whose trials lp falls, and a normal frame
.param tlp_rise = {trel2 + 22.5*tclk}
.param tlp_fall = {trel2 + 34.5*tclk}
.param tstop = {trel2 + 85.5*tclk}
.param vd = 0.437

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 200
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* dc differential input at 0.5 v common mode
vinp inp_source 0 {0.5+vd/2}
vinn inn_source 0 {0.5-vd/2}
rinp inp_source vinp 100
rinn inn_source vinn 100

* clock; power-down entered in the bit trials of the first conversion, held
* 30 cycles, released just after a rising clock edge
* 50 ps edges, so that the controller's outputs change after an edge has ended: they follow
* the first time point past a bridge's threshold by 20 ps, which put them within femtoseconds
* of the end of a 100 ps edge, where ngspice fell to femtosecond steps (Design failures)
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {trel1} {vdd} {trel1+50p} 0 {tpd} 0 {tpd+50p} {vdd} {trel2} {vdd} {trel2+50p} 0)
rpd pd_source pd 100

* range select: normal through the release, low power for one frame
vlp lp_source 0 pwl(0 0 {tlp_rise} 0 {tlp_rise+50p} {vdd} {tlp_fall} {vdd} {tlp_fall+50p} 0)
rlp lp_source lp 100

xadc vinp vinn vref vdd 0 ibias clk pd lp
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 drdy reecap

* macro outputs loaded like a cmos input and its wire
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdout8 dout8 0 5f
cdout9 dout9 0 5f
cdrdy drdy 0 5f

.save v(pd_source) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) v(vdd) v(xadc.trk) v(xadc.xcore.vcm)
+ v(lp_source) v(xadc.biasoff)

* 3e-4 in place of the configuration's 1e-4, as in tran: 8.2 against 13 minutes at tt, with the
* same wake time and codes, VCM's error 0.5104 against 0.5112 % and the power-down current
* 0.02431 against 0.02447 uA (Runs outside CI, "CPU time of the benches at tt")
.options reltol=3e-4
* largest step 1 ns: a step this long can fail newton's iteration where the bootstrap's gate
* discharge or the comparator's regeneration starts after a slow ramp, and its retries then restart
* the kit's osdi models from the failed iterate, down to a stop (Design failures, "Moving input
* stopped by Newton retries"); the 200 ps of the sine bench doubled this bench's time, over CI's budget
.tran 1n {tstop} uic

.control
* the bridges make ngspice drop trtol to 1, which slows the run severalfold;
* 7 is the default of an analog-only circuit
set xtrtol=7
run
write wake.raw
.endc

.end
