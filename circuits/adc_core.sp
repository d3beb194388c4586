.subckt adc_core VINP VINN VREF IBIAS CLK TRK CMPEN PDA WAKE BIASOFF LP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 COMP VDD VSS

* bias, common mode and phases
xbias IBIAS ibc PDA BIASOFF VDD VSS bias_cell
xvcm vcm PDA WAKE LP VDD VSS vcm_gen
xphase CLK TRK CMPEN PDA topsw trkd hold clkc VDD VSS phase_gen

* p side: arm i follows b_i
xbootp VINP trkd PDA gatep bulkp VDD VSS bootstrap
xdacp VINP gatep bulkp topp vcm topsw VREF VDD VSS pgp0 pgp1 pgp2 pgp3 pgp4 pgp5 pgp6 pgp7 pgp8 pgp9 pgp10 ngp0 ngp1 ngp2 ngp3 ngp4 ngp5 ngp6 ngp7 ngp8 ngp9 ngp10 cdac_half
xdrvp0 B0 hold PDA pgp0 ngp0 VDD VSS dac_driver
xdrvp1 B1 hold PDA pgp1 ngp1 VDD VSS dac_driver
xdrvp2 B2 hold PDA pgp2 ngp2 VDD VSS dac_driver
xdrvp3 B3 hold PDA pgp3 ngp3 VDD VSS dac_driver
xdrvp4 B4 hold PDA pgp4 ngp4 VDD VSS dac_driver
xdrvp5 B5 hold PDA pgp5 ngp5 VDD VSS dac_driver
xdrvp6 B6 hold PDA pgp6 ngp6 VDD VSS dac_driver
xdrvp7 B7 hold PDA pgp7 ngp7 VDD VSS dac_driver
xdrvp8 B8 hold PDA pgp8 ngp8 VDD VSS dac_driver
xdrvp9 B9 hold PDA pgp9 ngp9 VDD VSS dac_driver
xdrvp10 VSS hold PDA pgp10 ngp10 VDD VSS dac_driver

* n side: arm i follows bn_i
xbootn VINN trkd PDA gaten bulkn VDD VSS bootstrap
xdacn VINN gaten bulkn topn vcm topsw VREF VDD VSS pgn0 pgn1 pgn2 pgn3 pgn4 pgn5 pgn6 pgn7 pgn8 pgn9 pgn10 ngn0 ngn1 ngn2 ngn3 ngn4 ngn5 ngn6 ngn7 ngn8 ngn9 ngn10 cdac_half
xdrvn0 BN0 hold PDA pgn0 ngn0 VDD VSS dac_driver
xdrvn1 BN1 hold PDA pgn1 ngn1 VDD VSS dac_driver
xdrvn2 BN2 hold PDA pgn2 ngn2 VDD VSS dac_driver
xdrvn3 BN3 hold PDA pgn3 ngn3 VDD VSS dac_driver
xdrvn4 BN4 hold PDA pgn4 ngn4 VDD VSS dac_driver
xdrvn5 BN5 hold PDA pgn5 ngn5 VDD VSS dac_driver
xdrvn6 BN6 hold PDA pgn6 ngn6 VDD VSS dac_driver
xdrvn7 BN7 hold PDA pgn7 ngn7 VDD VSS dac_driver
xdrvn8 BN8 hold PDA pgn8 ngn8 VDD VSS dac_driver
xdrvn9 BN9 hold PDA pgn9 ngn9 VDD VSS dac_driver
xdrvn10 VSS hold PDA pgn10 ngn10 VDD VSS dac_driver

* comparator: top_n on the plus input, so comp high keeps the bit
xcomp topn topp ibc clkc PDA COMP VDD VSS comparator

* estimated wire loads
cwtopp topp VSS 40f
cwtopn topn VSS 40f
cwvcm vcm VSS 30f
cwclkc clkc VSS 10f
cwhold hold VSS 40f
cwcomp COMP VSS 10f
.ends adc_core
