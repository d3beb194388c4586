* break-before-make drive of one arm's reference and ground switches
.subckt dac_driver D HOLD PD PG NG VDD VSS

* input inverters
xdb_n db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdb_p db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* reference request: not hold and D and not PD
xref_n1 ref_req HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xref_n2 ref_req db VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xref_n3 ref_req PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xref_p1 ref_m1 HOLD VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xref_p2 ref_m2 db ref_m1 VDD sg13_lv_pmos w=1.5u l=0.13u
xref_p3 ref_req PD ref_m2 VDD sg13_lv_pmos w=1.5u l=0.13u

* keep: D and not PD
xkeep_n1 keep db VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkeep_n2 keep PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkeep_p1 keep_m db VDD VDD sg13_lv_pmos w=1u l=0.13u
xkeep_p2 keep PD keep_m VDD sg13_lv_pmos w=1u l=0.13u

* ground request: not hold and not keep
xgnd_n1 gnd_req HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgnd_n2 gnd_req keep VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgnd_p1 gnd_m HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
xgnd_p2 gnd_req keep gnd_m VDD sg13_lv_pmos w=1u l=0.13u

* NG rises only once PG is high
* switches open fast and close over about 1 ns, so an arm that swings does
* not kick a neighbour that is still between its two switches
* long pull-up: ground switches close later than reference switches, so a
* step dips the top plate less far below VSS, where its switch conducts; at
* 1 um a plate left floating was lifted over VDD by the arms that rose
xngb_n1 ngb_mid gnd_req VSS VSS sg13_lv_nmos w=1u l=0.13u
xngb_n2 ng_bar PG ngb_mid VSS sg13_lv_nmos w=1u l=0.13u
xngb_p1 ng_bar gnd_req VDD VDD sg13_lv_pmos w=1u l=0.13u
xngb_p2 ng_bar PG VDD VDD sg13_lv_pmos w=1u l=0.13u
xng_n NG ng_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
xng_p NG ng_bar ng_fast VDD sg13_lv_pmos w=0.3u l=0.75u
xng_fast ng_fast PD VDD VDD sg13_lv_pmos w=1u l=0.13u

* in power-down NG ramps up slowly: the bottom plates then discharge over
* several ns, which the closed top-plate switch can follow
xng_slow NG ng_bar VDD VDD sg13_lv_pmos w=0.15u l=2u

* PG falls only once NG is low
xngl_n ng_low NG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xngl_p ng_low NG VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpg_n1 pg_mid ref_req VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xpg_n2 PG ng_low pg_mid VSS sg13_lv_nmos w=0.5u l=0.5u
xpg_p1 PG ref_req VDD VDD sg13_lv_pmos w=2u l=0.13u
xpg_p2 PG ng_low VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends dac_driver
