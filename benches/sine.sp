reecap sine: a coherent sine, near nyquist at -0.5 dbfs unless the bench sets cycles and dbfs, a few dozen conversions

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/adc_core.sp
.include $ROOT/circuits/reecap.sp

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p

* record: cycles periods in samples conversions, no common factor
.param samples = 24
.param cycles = 11
.param tclk = {1/22e6}
.param fs = {1/(11*tclk)}
.param fin = {cycles*fs/samples}
.param trel = {3*tclk + 1n}
.param tstop = {trel + (11*samples + 10)*tclk}

* amplitude against the +-vref differential full scale
.param dbfs = -0.5
.param amp = {vref*10**(dbfs/20)}

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 200
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* differential input at 0.5 v common mode
vinp inp_source 0 sin(0.5 {amp/2} {fin} 0 0 0)
vinn inn_source 0 sin(0.5 {-amp/2} {fin} 0 0 0)
rinp inp_source vinp 100
rinn inn_source vinn 100

* clock and power-down, released just after a rising clock edge
* 50 ps edges, so that the controller's outputs change after an edge has ended: they follow
* the first time point past a bridge's threshold by 20 ps, which put them within femtoseconds
* of the end of a 100 ps edge, where ngspice fell to femtosecond steps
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
+ v(dout6) v(dout7) v(dout8) v(dout9) v(xadc.trk)

* the same tolerance as tran
.options reltol=3e-4
* largest step 200 ps: over a longer step ngspice's newton iteration can fail where the bootstrap's
* gate discharge or the comparator's regeneration starts after a slow ramp, and the step's retries
* then restart the kit's psp and rppd models (osdi) from the failed iterate, down to a stop with
* "timestep too small" (Design failures, "Moving input stopped by Newton retries")
.tran 1n {tstop} 0 200p uic

.control
set xtrtol=7
run
write sine.raw
.endc

.end
