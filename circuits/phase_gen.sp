* sampling phases, comparator clock and power-down order
.subckt phase_gen CLK TRK CMPEN PD TOPSW TRKD HOLD CLKC VDD VSS

* power-down, delayed so the boosted gates fall first
xpd1_n pd_b PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xpd1_p pd_b PD VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xpd2_n pd_late pd_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xpd2_p pd_late pd_b VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* top-plate switches: track or power-down
xtop_nor_n1 top_b TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtop_nor_n2 top_b pd_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtop_nor_p1 top_m TRK VDD VDD sg13_lv_pmos w=2u l=0.13u
xtop_nor_p2 top_b pd_late top_m VDD sg13_lv_pmos w=2u l=0.13u
* the sampling edge falls over about 0.5 ns: the top-plate switches' charge,
* passed through the arrays and the input switches still on, moved the input
* source 6.5 mV through its 100 ohm at ff_hot with 1u
xtop_buf_n TOPSW top_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xtop_buf_p TOPSW top_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* bottom-plate phase: track and not power-down
xtrk_inv_n trk_b TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtrk_inv_p trk_b TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xgo_nor_n1 trk_go trk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgo_nor_n2 trk_go pd_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgo_nor_p1 go_m trk_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xgo_nor_p2 trk_go pd_late go_m VDD sg13_lv_pmos w=1.2u l=0.13u

* delay so the top plates open before the bottom plates (long channels set it)
xdly1_n dly1 trk_go VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xdly1_p dly1 trk_go VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xdly2_n dly2 dly1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xdly2_p dly2 dly1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xdly3_n dly3 dly2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdly3_p dly3 dly2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* trkd drives the two bootstraps and the shared hold only; faster edges kick
* the bootstraps' enable nodes past the rails
xtrkd_n TRKD dly3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtrkd_p TRKD dly3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* hold of every dac driver: TRKD, with its fall delayed until the boosted gates are low
xtrkd_d1_n trkd_mid TRKD VSS VSS sg13_lv_nmos w=0.15u l=1u
xtrkd_d1_p trkd_mid TRKD VDD VDD sg13_lv_pmos w=0.3u l=1u
* the input switches must be off before the first reference or ground switch
* closes: near VIN = VREF the gate falls only with the well, 1 to 2.6 ns after
* TRKD, so the hold waits about 3 ns more: 50 squares of rppd, about 13 kohm,
* into about 100 fF (100 squares into 150 fF gave 9 to 15 ns)
xtrkd_r trkd_mid trkd_rc VSS rppd w=0.5u l=25u
xtrkd_c trkd_rc VSS cap_cmim w=8u l=8u
xtrkd_d2_n trkd_late trkd_rc VSS VSS sg13_lv_nmos w=0.15u l=1u
xtrkd_d2_p trkd_late trkd_rc VDD VDD sg13_lv_pmos w=0.3u l=1u
xhold_nor_n1 hold_b TRKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhold_nor_n2 hold_b trkd_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhold_nor_p1 hold_m TRKD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xhold_nor_p2 hold_b trkd_late hold_m VDD sg13_lv_pmos w=1.2u l=0.13u
* buffer into 22 drivers of 3.1u gate each and their wire, about 0.2 pF:
* three stages of fanout about 4
xhold1_n hold_1 hold_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhold1_p hold_1 hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xhold2_n hold_2 hold_1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xhold2_p hold_2 hold_1 VDD VDD sg13_lv_pmos w=4u l=0.13u
xhold_n HOLD hold_2 VSS VSS sg13_lv_nmos w=8u l=0.13u
xhold_p HOLD hold_2 VDD VDD sg13_lv_pmos w=16u l=0.13u

* comparator clock: CLK low while CMPEN, never in power-down
xcmp_inv_n cmpen_b CMPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcmp_inv_p cmpen_b CMPEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xclk_nor_n1 clk_nor CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclk_nor_n2 clk_nor cmpen_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclk_nor_n3 clk_nor PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclk_nor_p1 clk_m1 CLK VDD VDD sg13_lv_pmos w=3u l=0.13u
xclk_nor_p2 clk_m2 cmpen_b clk_m1 VDD sg13_lv_pmos w=3u l=0.13u
xclk_nor_p3 clk_nor PD clk_m2 VDD sg13_lv_pmos w=3u l=0.13u
xclkb_n clk_b clk_nor VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclkb_p clk_b clk_nor VDD VDD sg13_lv_pmos w=1u l=0.13u
xclkc_n CLKC clk_b VSS VSS sg13_lv_nmos w=1u l=0.13u
xclkc_p CLKC clk_b VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends phase_gen
