.subckt comp_core INP INN IBC RST STB OUTP OUTN VDD VSS

* bias mirror 1:2
xm13 IBC IBC VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ diode, 10 ua from the bias cell
xm3a tail IBC VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ two units of the diode, 20 ua tail
xm3b tail IBC VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* input pair, two units a side for the common centroid
* bulk on the tail lowers vt for headroom at the low common mode
xm1a latm INP tail tail sg13_lv_pmos w=12u l=0.5u ng=2 $ wide for weak inversion, area for offset
xm1b latm INP tail tail sg13_lv_pmos w=12u l=0.5u ng=2 $ two fingers: drain between two sources, row 6 um tall
xm2a latn INN tail tail sg13_lv_pmos w=12u l=0.5u ng=2
xm2b latn INN tail tail sg13_lv_pmos w=12u l=0.5u ng=2

* nmos latch and reset to ground
xm4 latm latn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ off while the pair integrates from ground
xm5 latn latm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xm12 latm RST latn VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ shorts the latch while rst is high
xm14 latm RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the latch at ground in reset
xm15 latn RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* strobe switches
xm8 OUTN STB latm VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ low resistance, latch pulls the output down
xm9 OUTP STB latn VSS sg13_lv_nmos w=2u l=0.13u ng=1

* pmos latch and precharge
xm6 OUTN OUTP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ restores the high output to the rail
xm7 OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm10 OUTN STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge high while stb is low
xm11 OUTP STB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends comp_core
