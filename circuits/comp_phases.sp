.subckt comp_phases CLKC PD RST STB VDD VSS

* enable = clkc and not pd
xmcbp clkcb CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small load on the clock line
xmcbn clkcb CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmenp1 enmid clkcb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ stacked pmos of the nor
xmenp2 en PD enmid VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmenn1 en clkcb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmenn2 en PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* integration delay, rc for little spread over corners
xmdp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ stiff next to the resistor
xmdn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrd enb rc VSS rppd w=0.5u l=40u $ about 21 kohm
xcd rc VSS cap_cmim w=8u l=8u $ about 95 ff, rc near 2 ns
xmd1p d1 rc VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, short crowbar on the slow edge
xmd1n d1 rc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd2p d2 d1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd3p end d2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd3n end d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* stb = not(nand(en, end) or rst)
xmxp1 x en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum logic
xmxp2 x end VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmxn1 x en xmid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmxn2 xmid end VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmsp1 smid x VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pmos, wide for a balanced nor
xmsp2 stbi RST smid VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmsn1 stbi x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsn2 stbi RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* stb driver, two inverters for the switch gates
xmb1p stbb stbi VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmb1n stbb stbi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2p STB stbb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ drives about 6 um of switch gates
xmb2n STB stbb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* rst = not(en or stb): rises only after stb has fallen
xmrp1 rmid en VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pmos, wide for a balanced nor
xmrp2 rsti STB rmid VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrn1 rsti en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrn2 rsti STB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr1p rstb rsti VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmr1n rstb rsti VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr2p RST rstb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the reset and ground switches
xmr2n RST rstb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends comp_phases
