* common-mode reference, one third of VDD
.subckt vcm_gen VCM PD WAKE LP VDD VSS

* control: fast leg while WAKE and not PD
xwake_inv_n wake_b WAKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwake_inv_p wake_b WAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfast_nor_n1 fast wake_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfast_nor_n2 fast PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfast_nor_p1 fast_m wake_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfast_nor_p2 fast PD fast_m VDD sg13_lv_pmos w=1.2u l=0.13u
xfastb_n fast_b fast VSS VSS sg13_lv_nmos w=1u l=0.13u
xfastb_p fast_b fast VDD VDD sg13_lv_pmos w=2u l=0.13u

* control: the main divider while neither PD nor LP, idle while the fast leg is off and not PD.
* these switch only dividers and holders, so their pmos are 0.5 um long, which cuts their
* leakage in power-down tenfold
xlp_inv_n lp_b LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlp_inv_p lp_b LP VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xmain_nor_n1 main PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmain_nor_n2 main LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmain_nor_p1 main_m PD VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xmain_nor_p2 main LP main_m VDD sg13_lv_pmos w=0.6u l=0.5u
xmainb_n main_b main VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmainb_p main_b main VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xidle_nor_n1 idle PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xidle_nor_n2 idle fast VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xidle_nor_p1 idle_m PD VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xidle_nor_p2 idle fast idle_m VDD sg13_lv_pmos w=0.6u l=0.5u

* hazard: on the low-power divider alone, 1 nA into or out of VCM moves it 0.1 mV (0.02 %) at
* ff_hot. each switch that is off beside VCM is therefore a pair in series whose middle is held
* at the far rail, so that the device on VCM's side sits at |vgs| of VCM or VDD - VCM: as plain
* off switches and stacks, the fast leg alone left 26 nA net out of VCM at ff_hot. the holders
* are long, narrow and stacked, since what they leak when off flows into a running divider

* two dividers, on VCM together while LP is low (7.4 uA, 37k out at 1.2 V), the low-power one
* alone while LP is high (2.5 uA, 110k). it never switches while awake, so a change of LP charges
* no divider's capacitance from VCM (4 mV when it did). both are scaled copies of one design in
* every part (resistor units in series, header devices in series, drop for drop), so that their
* ratios stay equal at every corner
* low-power divider: each resistor three units, the header six devices; six deep for power-down
xlow_head1 low_h1 PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xlow_head2 low_h2 PD low_h1 VDD sg13_lv_pmos w=4u l=0.13u
xlow_head3 low_h3 PD low_h2 VDD sg13_lv_pmos w=4u l=0.13u
xlow_head4 low_h4 PD low_h3 VDD sg13_lv_pmos w=4u l=0.13u
xlow_head5 low_h5 PD low_h4 VDD sg13_lv_pmos w=4u l=0.13u
xlow_head6 low_top PD low_h5 VDD sg13_lv_pmos w=4u l=0.13u
xlow1a low_top low_1a VSS rppd w=0.5u l=105u
xlow1b low_1a low_1b VSS rppd w=0.5u l=105u
xlow1c low_1b low_mid VSS rppd w=0.5u l=105u
xlow2a low_mid low_2a VSS rppd w=0.5u l=105u
xlow2b low_2a low_2b VSS rppd w=0.5u l=105u
xlow2c low_2b VCM VSS rppd w=0.5u l=105u
* 1.1 % longer than their pairs: make up for the header's drop, which left VCM 0.6 to 0.8 % low
xlow3a VCM low_3a VSS rppd w=0.5u l=106.2u
xlow3b low_3a low_3b VSS rppd w=0.5u l=106.2u
xlow3c low_3b VSS VSS rppd w=0.5u l=106.2u

* main divider: each resistor one and a half units long, the header three devices, at twice the
* low-power divider's current
xmain_head1 main_h1 main_b VDD VDD sg13_lv_pmos w=4u l=0.13u
xmain_head2 main_h2 main_b main_h1 VDD sg13_lv_pmos w=4u l=0.13u
xmain_head3 main_top main_b main_h2 VDD sg13_lv_pmos w=4u l=0.13u
xmain1 main_top main_mid VSS rppd w=0.5u l=157.5u
xmain2 main_mid main_tap VSS rppd w=0.5u l=157.5u
xmain3 main_tap VSS VSS rppd w=0.5u l=159.3u
* output switch: no dc current, so nothing added to the ratio; 4.5k at ss_cold, 8 % of this
* divider's output resistance
xmain_out1 VCM main main_out VSS sg13_lv_nmos w=2u l=0.13u
xmain_out2 main_out main main_tap VSS sg13_lv_nmos w=2u l=0.13u
* in power-down the middle is left to leakage between two off switches whose far ends (VCM on its
* clamp, main_tap through its resistor) both stand at VSS; holding it at VDD there would leak into VCM
xmain_hold1 main_hold PD VDD VDD sg13_lv_pmos w=0.3u l=1u $ holds the middle at VDD while LP
xmain_hold2 main_out lp_b main_hold VDD sg13_lv_pmos w=0.3u l=1u

* power-down clamp, stacked: 1.2 nA at ff_hot with VCM across it
xfoot1 VCM PD foot_mid VSS sg13_lv_nmos w=1u l=0.13u
xfoot2 foot_mid PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* wake leg, 3 x 5k: output resistance 3.3k
* header and footer widths set so this leg's ratio equals the dividers' within 0.1 %
xfast_head1 fast_head fast_b VDD VDD sg13_lv_pmos w=20u l=0.13u
xfast_head2 fast_top fast_b fast_head VDD sg13_lv_pmos w=20u l=0.13u
* idle, holds the header's middle at VSS; draws the header's leakage, 86 nA at ff_hot
xfast_head_hold fast_head idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfast1 fast_top fast_mid VSS rppd w=1u l=19u
xfast2 fast_mid VCM VSS rppd w=1u l=19u
xfast3 VCM fast_bot VSS rppd w=1u l=19.2u
* two in series: the single 8u footer's resistance, the leg's ratio within 0.03 % of before
xfast_foot1 fast_bot fast fast_foot VSS sg13_lv_nmos w=15.5u l=0.13u
xfast_foot2 fast_foot fast VSS VSS sg13_lv_nmos w=15.5u l=0.13u
xfast_foot_hold1 fast_foot_m PD VDD VDD sg13_lv_pmos w=0.3u l=1u $ holds the middle at VDD while idle
xfast_foot_hold2 fast_foot fast fast_foot_m VDD sg13_lv_pmos w=0.3u l=1u

* decoupling, 4.8 pF
xdecap1 VCM VSS cap_cmim w=40u l=40u
xdecap2 VCM VSS cap_cmim w=40u l=40u
.ends vcm_gen
