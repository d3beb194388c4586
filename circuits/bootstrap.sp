* bootstrapped gate drive for one side's input switches
.subckt bootstrap VIN TRK PD GATE BULK VDD VSS

* enable: track and not power-down; its rise waits for the delayed TRK so
* that the DAC drivers have opened the reference and ground switches first
* held hard: the enable's fall at power-down kicks trkb through the nor gates
xtrk_inv_n trkb TRK VSS VSS sg13_lv_nmos w=2u l=0.13u
xtrk_inv_p trkb TRK VDD VDD sg13_lv_pmos w=4u l=0.13u
* delay of about 1 ns from an rc rather than long-channel inverters: their gate
* charge kicked the weakly driven nodes 0.6 V past the rails
xdelay_n trk_drive trkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdelay_p trk_drive trkb VDD VDD sg13_lv_pmos w=1u l=0.13u
* 50 squares of rppd, about 13 kohm, into about 100 fF
xdelay_r trk_drive trk_rc VSS rppd w=0.5u l=25u
xdelay_c trk_rc VSS cap_cmim w=8u l=8u
* nmos wide enough to hold trkb_late low while en falls through the nor's gate charge
xlate_n trkb_late trk_rc VSS VSS sg13_lv_nmos w=4u l=0.13u
xlate_p trkb_late trk_rc VDD VDD sg13_lv_pmos w=2u l=0.13u
xen_nor_n1 en trkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xen_nor_n2 en trkb_late VSS VSS sg13_lv_nmos w=1u l=0.13u
xen_nor_n3 en PD VSS VSS sg13_lv_nmos w=1u l=0.13u
* stack order keeps the inner nodes at a rail or at en, never floating above VDD
xen_nor_p1 en_m1 PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xen_nor_p2 en_m2 trkb en_m1 VDD sg13_lv_pmos w=4u l=0.13u
xen_nor_p3 en trkb_late en_m2 VDD sg13_lv_pmos w=4u l=0.13u
* enb follows en through about 150 ps of rc at turn-on, so that the well stays
* on VSS while GATE draws its charge from the boost capacitor; released at once,
* the well was dragged 70 mV under VSS. at turn-off the rc is emptied at once
* by the nor's own inputs, since the well must then fall without delay
xenb_r en en_rc VSS rppd w=0.5u l=7.5u
xenb_c en_rc VSS cap_cmim w=5u l=5u
xenb_off_n1 en_rc trkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xenb_off_n2 en_rc PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xenb_inv_n enb en_rc VSS VSS sg13_lv_nmos w=2u l=0.13u
* enb rises over about 1 ns so that the well falls no faster than GATE can
* follow it through xconnect; a fast fall left GATE 0.18 V over VDD above BULK
xenb_inv_p enb en_rc VDD VDD sg13_lv_pmos w=1.2u l=0.5u
* hold capacitor: the gate charge of xbottom_low kicked the weakly held enb 80 mV past a rail
xenb_hold enb VSS cap_cmim w=5u l=5u

* boost capacitor, charged to VDD while off; its bottom plate is also the
* isolated p-well, so GATE never stands more than VDD above the well
xboost top BULK cap_cmim w=18u l=18u
xcharge VDD GATE top top sg13_lv_pmos w=2u l=0.13u
* strong enough to pull the well down against xfollow at ss, -40 C
xbottom_low BULK enb VSS VSS sg13_lv_nmos w=8u l=0.13u

* gate connect: top plate onto GATE while X is low
xconnect GATE X top top sg13_lv_pmos w=4u l=0.13u
xfollow BULK GATE VIN BULK sg13_lv_nmos w=4u l=0.13u

* X high while off; X pulled to the bottom plate on track
xx_up X en VDD VDD sg13_lv_pmos w=1u l=0.13u
xx_start X en BULK BULK sg13_lv_nmos w=0.5u l=0.13u
xx_track X GATE x_mid BULK sg13_lv_nmos w=0.5u l=0.13u
xx_track_en x_mid en BULK BULK sg13_lv_nmos w=0.5u l=0.13u

* gate discharged into the bottom plate, never more than VDD across
xdischarge GATE X BULK BULK sg13_lv_nmos w=4u l=0.13u

* isolated p-well of this cell's NMOS
xwell BULK VDD VSS isolbox w=12u l=12u
.ends bootstrap
