.subckt bias_cell IBIAS IBC PD VDD VSS

* reference diode and mirror
xmdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ long l for mirror match and rout
xmmirror drain gate VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 with the diode
xmswitch IBC pdb drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ series off switch, stacks the leakage in power-down

* power-down gate switch and clamp
xmpass IBIAS pdb gate VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the diode voltage when awake
xmclamp gate PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ grounds the mirror gate in power-down
xmpdbp pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdbn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* comparator diode and tail fully off in power-down
xmpullup IBC pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* gate filter against comparator kickback
xmfilter VSS gate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ about 15 ff of gate capacitance
.ends bias_cell
