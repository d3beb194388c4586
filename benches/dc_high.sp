reecap dc_high: the whole converter at a dc input near the top of its range, 60 clock cycles

* a short deck for the stop recorded in Design failures ("Moving input stopped by Newton
* retries"): the sine bench's converter, sources and options with a dc input of +0.90 v
* (vinp 0.95 v), whose bootstrap turn-offs and comparator decisions at ss_cold stopped a run with
* a largest step of 1 ns (tran's); it converts its 60 cycles with the sine bench's 200 ps

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/adc_core.sp
.include $ROOT/circuits/reecap.sp

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p

.param vd = 0.90
.param tclk = {1/22e6}
.param trel = {3*tclk + 1n}
.param tstop = {trel + 60*tclk}

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 200
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* differential input at 0.5 v common mode
vinp inp_source 0 {0.5+vd/2}
vinn inn_source 0 {0.5-vd/2}
rinp inp_source vinp 100
rinn inn_source vinn 100

* clock and power-down as in the sine bench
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

.save v(drdy) v(xadc.trk) v(clk) v(xadc.comp) v(xadc.xcore.bulkp) v(xadc.xcore.gatep)
+ v(xadc.xcore.xbootp.x) v(xadc.xcore.topp) v(xadc.xcore.topn)

* tran's tolerance and trtol, the sine bench's largest step
.options reltol=3e-4
.tran 1n {tstop} 0 200p uic

.control
set xtrtol=7
run
write dc_high.raw
* the time reached, 2864 ns when the run converts its 60 cycles
let end_ns = time[length(time)-1]*1e9
print end_ns
.endc

.end
