reecap lp: release in the low-power range, two 44-cycle frames, their codes, power and wake time

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/adc_core.sp
.include $ROOT/circuits/reecap.sp

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p

* the wake frame's code at the 18th rising edge after the release, then two low-power frames whose
* tracks start at the 18th and 62nd edges; the 106th starts the next one and ends the power window
.param tclk = {1/22e6}
.param trel = {10*tclk + 1n}
.param tstop = {trel + 106.5*tclk}
.param vd1 = 0.437
.param vd2 = -0.437

* the input steps in the first low-power frame's idle, after its sampling edge
.param tstep = {trel + 40.5*tclk}

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 200
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* differential input at 0.5 v common mode
vinp inp_source 0 pwl(0 {0.5+vd1/2} {tstep} {0.5+vd1/2} {tstep+1n} {0.5+vd2/2})
vinn inn_source 0 pwl(0 {0.5-vd1/2} {tstep} {0.5-vd1/2} {tstep+1n} {0.5-vd2/2})
rinp inp_source vinp 100
rinn inn_source vinn 100

* clock, 50 ps edges as in tran; power-down released just after a rising clock edge, the low-power
* range selected throughout
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rpd pd_source pd 100
vlp lp_source 0 {vdd}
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

.save v(pd_source) v(inp_source) v(inn_source) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) v(vdd) v(vref_source)
+ v(xadc.trk) v(xadc.biasoff) v(xadc.xcore.vcm)

* tran's tolerance and trtol
.options reltol=3e-4
* largest step 1 ns: a step this long can fail newton's iteration where the bootstrap's gate
* discharge or the comparator's regeneration starts after a slow ramp, and its retries then restart
* the kit's osdi models from the failed iterate, down to a stop (Design failures, "Moving input
* stopped by Newton retries"); the 200 ps of the sine bench doubled this bench's time, over CI's budget
.tran 1n {tstop} uic

.control
set xtrtol=7
run
write lp.raw
.endc

.end
