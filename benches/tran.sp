reecap tran: eight dc inputs across +-0.9 v differential, two frames after the two largest steps

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/adc_core.sp
.include $ROOT/circuits/reecap.sp

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p

.param tclk = {1/22e6}
.param trel = {3*tclk + 1n}
.param tstop = {trel + 121*tclk}

* inputs alternate in sign so that every new level is a large step
.param vd0 = -0.9        vd1 = 0.9
.param vd2 = -0.642857   vd3 = 0.642857
.param vd4 = -0.385714   vd5 = 0.385714
.param vd6 = -0.128571   vd7 = 0.128571

* a level changes in the middle of the bit trials that precede its first frame: the first
* sampling edge is the 8th rising edge after the release, then one each 11. The wake frame converts
* -0.9 V; +0.9 V and -0.642857 V, the two largest steps, are converted twice, so that the first
* code after each step can be set against the second; every other level once
.param tc1 = {trel + 13.5*tclk}
.param tc2 = {tc1 + 22*tclk}
.param tc3 = {tc2 + 22*tclk}
.param tc4 = {tc3 + 11*tclk}
.param tc5 = {tc4 + 11*tclk}
.param tc6 = {tc5 + 11*tclk}
.param tc7 = {tc6 + 11*tclk}

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 200
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* differential input at 0.5 v common mode
vinp inp_source 0 pwl(0 {0.5+vd0/2} {tc1} {0.5+vd0/2} {tc1+1n} {0.5+vd1/2} {tc2} {0.5+vd1/2} {tc2+1n} {0.5+vd2/2}
+ {tc3} {0.5+vd2/2} {tc3+1n} {0.5+vd3/2} {tc4} {0.5+vd3/2} {tc4+1n} {0.5+vd4/2} {tc5} {0.5+vd4/2} {tc5+1n} {0.5+vd5/2}
+ {tc6} {0.5+vd5/2} {tc6+1n} {0.5+vd6/2} {tc7} {0.5+vd6/2} {tc7+1n} {0.5+vd7/2})
vinn inn_source 0 pwl(0 {0.5-vd0/2} {tc1} {0.5-vd0/2} {tc1+1n} {0.5-vd1/2} {tc2} {0.5-vd1/2} {tc2+1n} {0.5-vd2/2}
+ {tc3} {0.5-vd2/2} {tc3+1n} {0.5-vd3/2} {tc4} {0.5-vd3/2} {tc4+1n} {0.5-vd4/2} {tc5} {0.5-vd4/2} {tc5+1n} {0.5-vd5/2}
+ {tc6} {0.5-vd5/2} {tc6+1n} {0.5-vd6/2} {tc7} {0.5-vd6/2} {tc7+1n} {0.5-vd7/2})
rinp inp_source vinp 100
rinn inn_source vinn 100

* clock and power-down, released just after a rising clock edge
* 50 ps edges, so that the controller's outputs change after an edge has ended: they follow
* the first time point past a bridge's threshold by 20 ps, which put them within femtoseconds
* of the end of a 100 ps edge, where ngspice fell to femtosecond steps (Design failures)
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rpd pd_source pd 100

* normal range
vlp lp_source 0 0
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

.save v(inp_source) v(inn_source) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) v(vref_source) v(vdd)
+ v(xadc.trk) v(xadc.cmpen) v(xadc.pda) v(xadc.wake) v(xadc.biasoff) v(xadc.b0) v(xadc.b9) v(xadc.bn0) v(xadc.bn9)

* 3e-4 in place of the configuration's 1e-4 cuts about a third of the time points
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
write tran.raw
.endc

.end
