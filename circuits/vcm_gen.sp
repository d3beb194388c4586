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

* divider, 3 x 55k: 7.3 uA at 1.2 V; stacked header for low leakage in power-down
xhead1 slow_head PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xhead2 slow_top PD slow_head VDD sg13_lv_pmos w=4u l=0.13u
xslow1 slow_top slow_mid VSS rppd w=0.5u l=105u
xslow2 slow_mid VCM VSS rppd w=0.5u l=105u
* 1.1 % longer than its pair: makes up for the header's drop, which left VCM 0.6 to 0.8 % low
xslow3 VCM VSS VSS rppd w=0.5u l=106.2u
xfoot VCM PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* wake leg, 3 x 5k: output resistance 3.3k
* header and footer widths set so this leg's ratio equals the divider's within 0.1 %
xfast_head1 fast_head fast_b VDD VDD sg13_lv_pmos w=20u l=0.13u
xfast_head2 fast_top fast_b fast_head VDD sg13_lv_pmos w=20u l=0.13u
xfast1 fast_top fast_mid VSS rppd w=1u l=19u
xfast2 fast_mid VCM VSS rppd w=1u l=19u
xfast3 VCM fast_bot VSS rppd w=1u l=19.2u
xfast_foot fast_bot fast VSS VSS sg13_lv_nmos w=8u l=0.13u

* decoupling, 4.8 pF
xdecap1 VCM VSS cap_cmim w=40u l=40u
xdecap2 VCM VSS cap_cmim w=40u l=40u
.ends vcm_gen
