* bootstrapped gate drive for one side's input switches
.subckt bootstrap VIN TRK PD GATE BULK VDD VSS

* enable: track and not power-down; its rise waits for the delayed TRK so
* that the DAC drivers have opened the reference and ground switches first.
* every gate of this cell sees edges of about 0.3 ns or slower: the 0.1 ns
* edges of TRK and PD kicked the nodes they drive 20 to 50 mV past the rails
* through the gates' overlap and channel charge

* inputs through an rc of about 0.3 ns before any gate: 8 squares of rppd,
* about 2.1 kohm, into about 150 fF; at 7.8 kohm into 40 fF the gates it
* drives kicked it 24 mV under VSS
xtrk_r TRK trk_in VSS rppd w=0.5u l=4u
xtrk_c trk_in VSS cap_cmim w=10u l=10u
* the same on PD: the boosted gates still fall before pd_late in phase_gen
* opens the top-plate path, and long before the hold falls
xpd_r PD pd_in VSS rppd w=0.5u l=4u
xpd_c pd_in VSS cap_cmim w=10u l=10u

* trkb: small inverter into a 4x4 um cap, so that its own edges stay near
* 0.3 ns and the nor gates' charge moves it little
xtrk_inv_n trkb trk_in VSS VSS sg13_lv_nmos w=1u l=0.13u
xtrk_inv_p trkb trk_in VDD VDD sg13_lv_pmos w=2u l=0.13u
xtrkb_c trkb VSS cap_cmim w=4u l=4u
* pdb: the enable's pull-up runs from this driven node, never from a PMOS
* whose inner node floats
xpd_inv_n pdb pd_in VSS VSS sg13_lv_nmos w=1u l=0.13u
xpd_inv_p pdb pd_in VDD VDD sg13_lv_pmos w=2u l=0.13u
xpdb_c pdb VSS cap_cmim w=4u l=4u

* delay of about 1 ns from an rc rather than long-channel inverters: their gate
* charge kicked the weakly driven nodes 0.6 V past the rails
xdelay_n trk_drive trkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdelay_p trk_drive trkb VDD VDD sg13_lv_pmos w=1u l=0.13u
* the rc's far end alone would leave trk_drive's edge fast: a 3x3 um cap holds it
xdelay_hold trk_drive VSS cap_cmim w=3u l=3u
* 50 squares of rppd, about 13 kohm, into about 100 fF
xdelay_r trk_drive trk_rc VSS rppd w=0.5u l=25u
xdelay_c trk_rc VSS cap_cmim w=8u l=8u
* nmos wide enough to hold trkb_late low while en falls through the nor's gate charge
xlate_n trkb_late trk_rc VSS VSS sg13_lv_nmos w=2u l=0.13u
xlate_p trkb_late trk_rc VDD VDD sg13_lv_pmos w=2u l=0.13u
* 4x4 um holds it against the gate charge of en's devices, as on trkb
xlate_c trkb_late VSS cap_cmim w=4u l=4u

* en_m: not trkb and not PD; high through pdb when both are low, and pulled
* low by either, so it never floats
xen_m_p en_m trkb pdb VDD sg13_lv_pmos w=2u l=0.13u
xen_m_n1 en_m trkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xen_m_n2 en_m pd_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 3x3 um holds it against the charge of xen_nor_p, which it feeds
xen_m_c en_m VSS cap_cmim w=3u l=3u
* en: en_m and not trkb_late, pulled low at once by trkb or PD
xen_nor_n1 en trkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xen_nor_n2 en trkb_late VSS VSS sg13_lv_nmos w=1u l=0.13u
xen_nor_n3 en pd_in VSS VSS sg13_lv_nmos w=1u l=0.13u
xen_nor_p en trkb_late en_m VDD sg13_lv_pmos w=2u l=0.13u
* en drives X's devices and the well's rc; a 5x5 um cap holds it against their charge
xen_c en VSS cap_cmim w=5u l=5u
* enb follows en through about 150 ps of rc at turn-on, so that the well stays
* on VSS while GATE draws its charge from the boost capacitor; released at once,
* the well was dragged 70 mV under VSS. at turn-off the rc is emptied at once
* by the nor's own inputs, so that the well's slow fall below starts at once
* (0.4 ns since the 5x5 um cap grew to 8x8: en_rc's faster edge kicked enb
* 19 mV over VDD through the inverter's gate charge)
xenb_r en en_rc VSS rppd w=0.5u l=7.5u
xenb_c en_rc VSS cap_cmim w=8u l=8u
xenb_off_n1 en_rc trkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xenb_off_n2 en_rc pd_in VSS VSS sg13_lv_nmos w=1u l=0.13u
xenb_inv_n enb en_rc VSS VSS sg13_lv_nmos w=2u l=0.13u
* enb rises slowly so that the well falls no faster than GATE can follow it
* through xconnect; a fast fall left GATE 0.18 V over VDD above BULK
* about 7 ns (10 to 90 %): the well, and with it GATE near VIN = VREF, falls slowly
* enough that the input switches' channel charge moves the input source
* less than 5 mV through its 100 ohm (7.4 mV over 2.5 ns at tt, 7.1 mV at
* ff_cold_wcs with 0.6u)
xenb_inv_p enb en_rc VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* hold capacitor: the gate charge of xbottom_low kicked the weakly held enb 80 mV
* past a rail with no cap and 20 mV with 5x5 um
xenb_hold enb VSS cap_cmim w=8u l=8u

* boost capacitor, charged to VDD while off; its bottom plate is also the
* isolated p-well, so GATE never stands more than VDD above the well.
* 19x19 um: the transmission gate and the slower edges left GATE 10 mV lower
* at ff_hot with 18x18 (gate_overdrive 6.8 against 16.6 mV)
xboost top BULK cap_cmim w=19u l=19u
xcharge VDD GATE top top sg13_lv_pmos w=2u l=0.13u
* strong enough to pull the well down against xfollow at ss, -40 C
xbottom_low BULK enb VSS VSS sg13_lv_nmos w=8u l=0.13u

* gate connect: top plate onto GATE while X is low
xconnect GATE X top top sg13_lv_pmos w=4u l=0.13u
xfollow BULK GATE vin_f BULK sg13_lv_nmos w=4u l=0.13u
* the well follows VIN only while tracking: this transmission gate opens the
* path at turn-off before xbottom_low pulls the well down. without it the
* well's pull-down drew the input source 110 mV down through its 100 ohm while
* GATE, still on the boost capacitor near VIN = VREF, held xfollow on.
* about 0.7 kohm in all, against the 0.6 pF of the well: BULK follows VIN in 0.5 ns
xiso_n vin_f en VIN VSS sg13_lv_nmos w=4u l=0.13u
xiso_p vin_f en_fb VIN VDD sg13_lv_pmos w=4u l=0.13u
* en_fb: en's complement at once, so the gate opens well before enb rises;
* held by 2u and an 8x8 um cap, since the PMOS's channel charge kicked it 39 mV
* under VSS through 1u and 4x4 um
xen_fb_n en_fb en VSS VSS sg13_lv_nmos w=2u l=0.13u
xen_fb_p en_fb en VDD VDD sg13_lv_pmos w=4u l=0.13u
xen_fb_c en_fb VSS cap_cmim w=8u l=8u

* X high while off; X pulled to the bottom plate on track.
* X rises over about 9 ns (10 to 90 %) through a weak pull-up into its 5x5 um
* cap to the well, so that near VIN = 0 GATE falls over about 1 ns: a fast
* fall through 4u dropped it in 50 ps, and the input switches' channel charge
* pulled the input source 26 mV under VSS. the cap holds X against the gates'
* charge, though X is still kicked about 32 mV under VSS at turn-off at tt (a
* second, strong pull-up on the delayed TRK held it, but fought xx_start at
* each track start and cost GATE 9 mV of its boost)
xx_up X en VDD VDD sg13_lv_pmos w=0.3u l=1.3u
xx_cap X BULK cap_cmim w=5u l=5u
* 1u pulls X and its cap to the well in about 0.3 ns at track start
xx_start X en BULK BULK sg13_lv_nmos w=1u l=0.13u
xx_track X GATE x_mid BULK sg13_lv_nmos w=0.5u l=0.13u
xx_track_en x_mid en BULK BULK sg13_lv_nmos w=0.5u l=0.13u

* gate discharged into the bottom plate, never more than VDD across; held by
* 4u, since 1u let the bottom plates' edges kick GATE 27 mV under VSS
xdischarge GATE X BULK BULK sg13_lv_nmos w=4u l=0.13u

* vin_f floats once the transmission gate and xfollow are off: held on the well
* while off, where the bottom plates' edges kicked it 45 mV under VSS
xvin_f_hold vin_f X BULK BULK sg13_lv_nmos w=0.5u l=0.13u

* isolated p-well of this cell's NMOS
xwell BULK VDD VSS isolbox w=12u l=12u
.ends bootstrap
