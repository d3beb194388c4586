* one side of the bottom-plate-sampled binary DAC

* unit and binary groups of units
.subckt cdac_unit1 TOP BOTTOM
xunit TOP BOTTOM cap_cmim w=1.14u l=1.14u
.ends cdac_unit1
.subckt cdac_unit2 TOP BOTTOM
xa TOP BOTTOM cdac_unit1
xb TOP BOTTOM cdac_unit1
.ends cdac_unit2
.subckt cdac_unit4 TOP BOTTOM
xa TOP BOTTOM cdac_unit2
xb TOP BOTTOM cdac_unit2
.ends cdac_unit4
.subckt cdac_unit8 TOP BOTTOM
xa TOP BOTTOM cdac_unit4
xb TOP BOTTOM cdac_unit4
.ends cdac_unit8
.subckt cdac_unit16 TOP BOTTOM
xa TOP BOTTOM cdac_unit8
xb TOP BOTTOM cdac_unit8
.ends cdac_unit16
.subckt cdac_unit32 TOP BOTTOM
xa TOP BOTTOM cdac_unit16
xb TOP BOTTOM cdac_unit16
.ends cdac_unit32
.subckt cdac_unit64 TOP BOTTOM
xa TOP BOTTOM cdac_unit32
xb TOP BOTTOM cdac_unit32
.ends cdac_unit64
.subckt cdac_unit128 TOP BOTTOM
xa TOP BOTTOM cdac_unit64
xb TOP BOTTOM cdac_unit64
.ends cdac_unit128
.subckt cdac_unit256 TOP BOTTOM
xa TOP BOTTOM cdac_unit128
xb TOP BOTTOM cdac_unit128
.ends cdac_unit256
.subckt cdac_unit512 TOP BOTTOM
xa TOP BOTTOM cdac_unit256
xb TOP BOTTOM cdac_unit256
.ends cdac_unit512

.subckt cdac_half VIN GATE BULK TOP VCM TOPSW VREF VDD VSS
+ PG0 PG1 PG2 PG3 PG4 PG5 PG6 PG7 PG8 PG9 PG10
+ NG0 NG1 NG2 NG3 NG4 NG5 NG6 NG7 NG8 NG9 NG10

* top-plate switch: two 8u in series settle like one 4u, which halves the 6.5 ns
* tau that one 2u had at ss_cold (2 LSB left after a full-scale step); the stack
* leaks far less than one 4u, whose leakage at ff_hot moved the end codes 1 LSB
xtop TOP TOPSW top_mid VSS sg13_lv_nmos w=8u l=0.13u ng=2
xtop_stack top_mid TOPSW VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2

* a full-scale step between samples lifts the top plate about 1 V above VCM,
* where the nmos only slews;
* the pmos pulls it back while it stands above VCM by a threshold
xtopsw_inv_n topsw_b TOPSW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtopsw_inv_p topsw_b TOPSW VDD VDD sg13_lv_pmos w=1u l=0.13u
xtop_p TOP topsw_b VCM VDD sg13_lv_pmos w=2u l=0.13u

* input switches in the isolated p-well, 16 nm of width per unit (0.15u floor)
xin0 VIN GATE b0 BULK sg13_lv_nmos w=0.15u l=0.13u
xin1 VIN GATE b1 BULK sg13_lv_nmos w=0.15u l=0.13u
xin2 VIN GATE b2 BULK sg13_lv_nmos w=0.15u l=0.13u
xin3 VIN GATE b3 BULK sg13_lv_nmos w=0.15u l=0.13u
xin4 VIN GATE b4 BULK sg13_lv_nmos w=0.26u l=0.13u
xin5 VIN GATE b5 BULK sg13_lv_nmos w=0.52u l=0.13u
xin6 VIN GATE b6 BULK sg13_lv_nmos w=1.04u l=0.13u
xin7 VIN GATE b7 BULK sg13_lv_nmos w=2.08u l=0.13u
xin8 VIN GATE b8 BULK sg13_lv_nmos w=4.16u l=0.13u ng=2
xin9 VIN GATE b9 BULK sg13_lv_nmos w=8.32u l=0.13u ng=4
xin10 VIN GATE b10 BULK sg13_lv_nmos w=0.15u l=0.13u

* deep n-well of the input switches on VREF, the only supply here at or above BULK
xwell BULK VREF VSS isolbox w=20u l=12u

* reference switches, 8 nm per unit (0.15u floor), well on VREF
xref0 b0 PG0 VREF VREF sg13_lv_pmos w=0.15u l=0.13u
xref1 b1 PG1 VREF VREF sg13_lv_pmos w=0.15u l=0.13u
xref2 b2 PG2 VREF VREF sg13_lv_pmos w=0.15u l=0.13u
xref3 b3 PG3 VREF VREF sg13_lv_pmos w=0.15u l=0.13u
xref4 b4 PG4 VREF VREF sg13_lv_pmos w=0.15u l=0.13u
xref5 b5 PG5 VREF VREF sg13_lv_pmos w=0.26u l=0.13u
xref6 b6 PG6 VREF VREF sg13_lv_pmos w=0.52u l=0.13u
xref7 b7 PG7 VREF VREF sg13_lv_pmos w=1.04u l=0.13u
xref8 b8 PG8 VREF VREF sg13_lv_pmos w=2.08u l=0.13u
xref9 b9 PG9 VREF VREF sg13_lv_pmos w=4.16u l=0.13u ng=2
xref10 b10 PG10 VREF VREF sg13_lv_pmos w=0.15u l=0.13u

* ground switches, 4 nm per unit (0.15u floor)
xgnd0 b0 NG0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd1 b1 NG1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd2 b2 NG2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd3 b3 NG3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd4 b4 NG4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd5 b5 NG5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xgnd6 b6 NG6 VSS VSS sg13_lv_nmos w=0.26u l=0.13u
xgnd7 b7 NG7 VSS VSS sg13_lv_nmos w=0.52u l=0.13u
xgnd8 b8 NG8 VSS VSS sg13_lv_nmos w=1.04u l=0.13u
xgnd9 b9 NG9 VSS VSS sg13_lv_nmos w=2.08u l=0.13u
xgnd10 b10 NG10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* arms of 2^i units, dummy of one
xarm0 TOP b0 cdac_unit1
xarm1 TOP b1 cdac_unit2
xarm2 TOP b2 cdac_unit4
xarm3 TOP b3 cdac_unit8
xarm4 TOP b4 cdac_unit16
xarm5 TOP b5 cdac_unit32
xarm6 TOP b6 cdac_unit64
xarm7 TOP b7 cdac_unit128
xarm8 TOP b8 cdac_unit256
xarm9 TOP b9 cdac_unit512
xarm10 TOP b10 cdac_unit1
.ends cdac_half
