.subckt bias_cell IBIAS IBC PD OFF VDD VSS

* reference diode and mirror
xmdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ long l for mirror match and rout
xmmirror drain gate VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 with the diode
xmswitch IBC on drain VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ series off switch, stacks the leakage in power-down

* gate switch and clamp: power-down or the controller's idle turns the mirror off
xmpass IBIAS on gate VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the diode voltage when on
xmclamp gate off_any VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ grounds the mirror gate when off
xmonp1 on_mid PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of PD and OFF, stacked pmos twice as wide
xmonp2 on OFF on_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ on rises in 0.3 ns; the restart is IBC's fall from VDD, about 10 ns
xmonn1 on PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: a few gates of load
xmonn2 on OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xmonn1
xmoffp off_any on VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drives the clamp alone
xmoffn off_any on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* comparator diode and tail fully off
xmpullup IBC on VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ only holds IBC at VDD, off before the mirror pulls

* gate filter against comparator kickback
xmfilter VSS gate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ about 15 ff of gate capacitance
.ends bias_cell
