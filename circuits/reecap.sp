.subckt reecap VINP VINN VREF VDD VSS IBIAS CLK PD LP
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DRDY

xcore VINP VINN VREF IBIAS CLK trk cmpen pda wake biasoff LP
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 comp VDD VSS adc_core

* controller, joined to the analog pins through bridges at the vdd rails
* the deck supplies the model card sar_ctrl_cosim, since it names the built library
ain [CLK PD comp LP] [dclk dpd dcomp dlp] ctrl_in
actrl [dclk dpd dcomp dlp]
+ [ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddrdy dbiasoff
+ dtrk dcmpen dpda dwake db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dbn9 dbn8 dbn7 dbn6 dbn5 dbn4 dbn3 dbn2 dbn1 dbn0] sar_ctrl_cosim
aout [ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddrdy dbiasoff
+ dtrk dcmpen dpda dwake db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dbn9 dbn8 dbn7 dbn6 dbn5 dbn4 dbn3 dbn2 dbn1 dbn0]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY biasoff
+ trk cmpen pda wake b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0] ctrl_out

* thresholds at 0.3 and 0.7 of vdd; outputs at the rails with 50 ps edges
.model ctrl_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p input_load=1e-15)
.ends reecap
