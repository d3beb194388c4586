reecap sampling network stress: full-scale tracks, a 1 V step, power-down mid-track and mid-conversion

* supplies and references
vvdd vdd 0 {vdd}
vref_src vref_ideal 0 {vref}
rref vref_ideal vref 200
rinp vinp_ideal vinp 100
rinn vinn_ideal vinn 100

* inputs and controller signals, typed out by benches/stress_sequence.py; the macro starts
* in power-down, since an all-zero start with PD low left the top plates near 1 V
.include $ROOT/benches/stress_sequence.sp

* timing and VCM
xphase clk trk cmpen pd topsw trkd hold clkc vdd 0 phase_gen
xvcm vcm pd wake 0 vdd 0 vcm_gen

* positive side
xbp vinp trkd pd gp bulkp vdd 0 bootstrap
xcp vinp gp bulkp topp vcm topsw vref vdd 0
+ pgp0 pgp1 pgp2 pgp3 pgp4 pgp5 pgp6 pgp7 pgp8 pgp9 pgp10
+ ngp0 ngp1 ngp2 ngp3 ngp4 ngp5 ngp6 ngp7 ngp8 ngp9 ngp10 cdac_half
xdp0 bp0 hold pd pgp0 ngp0 vdd 0 dac_driver
xdp1 bp1 hold pd pgp1 ngp1 vdd 0 dac_driver
xdp2 bp2 hold pd pgp2 ngp2 vdd 0 dac_driver
xdp3 bp3 hold pd pgp3 ngp3 vdd 0 dac_driver
xdp4 bp4 hold pd pgp4 ngp4 vdd 0 dac_driver
xdp5 bp5 hold pd pgp5 ngp5 vdd 0 dac_driver
xdp6 bp6 hold pd pgp6 ngp6 vdd 0 dac_driver
xdp7 bp7 hold pd pgp7 ngp7 vdd 0 dac_driver
xdp8 bp8 hold pd pgp8 ngp8 vdd 0 dac_driver
xdp9 bp9 hold pd pgp9 ngp9 vdd 0 dac_driver
xdp10 0 hold pd pgp10 ngp10 vdd 0 dac_driver

* negative side
xbn vinn trkd pd gn bulkn vdd 0 bootstrap
xcn vinn gn bulkn topn vcm topsw vref vdd 0
+ pgn0 pgn1 pgn2 pgn3 pgn4 pgn5 pgn6 pgn7 pgn8 pgn9 pgn10
+ ngn0 ngn1 ngn2 ngn3 ngn4 ngn5 ngn6 ngn7 ngn8 ngn9 ngn10 cdac_half
xdn0 bn0 hold pd pgn0 ngn0 vdd 0 dac_driver
xdn1 bn1 hold pd pgn1 ngn1 vdd 0 dac_driver
xdn2 bn2 hold pd pgn2 ngn2 vdd 0 dac_driver
xdn3 bn3 hold pd pgn3 ngn3 vdd 0 dac_driver
xdn4 bn4 hold pd pgn4 ngn4 vdd 0 dac_driver
xdn5 bn5 hold pd pgn5 ngn5 vdd 0 dac_driver
xdn6 bn6 hold pd pgn6 ngn6 vdd 0 dac_driver
xdn7 bn7 hold pd pgn7 ngn7 vdd 0 dac_driver
xdn8 bn8 hold pd pgn8 ngn8 vdd 0 dac_driver
xdn9 bn9 hold pd pgn9 ngn9 vdd 0 dac_driver
xdn10 0 hold pd pgn10 ngn10 vdd 0 dac_driver

* threshold replicas for the switch gap: a diode-connected input switch and reference
* switch at 100 nA per square (constant-current threshold), their sources on their wells
ivtn vdd vtn 6.4u
xvtn vtn vtn 0 0 sg13_lv_nmos w=8.32u l=0.13u ng=4
ivtp vtp 0 3.2u
xvtp vtp vtp vdd vdd sg13_lv_pmos w=4.16u l=0.13u ng=2

* comparator input load, both top plates
ctopp topp 0 10f
ctopn topn 0 10f

.tran 0.1n 1727n uic
.save v(vdd) v(vinp) v(vinn) v(vref) v(vcm) v(trk) v(pd) v(topsw) v(trkd) v(clkc)
+ v(gp) v(gn) v(bulkp) v(bulkn) v(topp) v(topn)
+ v(xbp.trk_in) v(xbp.pd_in) v(xbp.trkb) v(xbp.pdb) v(xbp.en_m) v(xbp.en) v(xbp.en_rc)
+ v(xbp.trk_drive) v(xbp.trk_rc) v(xbp.trkb_late) v(xbp.enb) v(xbp.top) v(xbp.x) v(xbp.x_mid) v(xbp.vin_f) v(xbp.en_fb)
+ v(xbn.trk_in) v(xbn.pd_in) v(xbn.trkb) v(xbn.pdb) v(xbn.en_m) v(xbn.en) v(xbn.en_rc)
+ v(xbn.trk_drive) v(xbn.trk_rc) v(xbn.trkb_late) v(xbn.enb) v(xbn.top) v(xbn.x) v(xbn.x_mid) v(xbn.vin_f) v(xbn.en_fb)
+ v(xcp.b0) v(xcp.b1) v(xcp.b2) v(xcp.b3) v(xcp.b4) v(xcp.b5) v(xcp.b6) v(xcp.b7) v(xcp.b8) v(xcp.b9) v(xcp.b10)
+ v(xcn.b0) v(xcn.b1) v(xcn.b2) v(xcn.b3) v(xcn.b4) v(xcn.b5) v(xcn.b6) v(xcn.b7) v(xcn.b8) v(xcn.b9) v(xcn.b10)
+ v(vinp_ideal) v(vinn_ideal) v(clk) v(cmpen) v(hold) v(vtn) v(vtp)
+ v(pgp0) v(pgp1) v(pgp2) v(pgp3) v(pgp4) v(pgp5) v(pgp6) v(pgp7) v(pgp8) v(pgp9) v(pgp10)
+ v(ngp0) v(ngp1) v(ngp2) v(ngp3) v(ngp4) v(ngp5) v(ngp6) v(ngp7) v(ngp8) v(ngp9) v(ngp10)
+ v(pgn0) v(pgn1) v(pgn2) v(pgn3) v(pgn4) v(pgn5) v(pgn6) v(pgn7) v(pgn8) v(pgn9) v(pgn10)
+ v(ngn0) v(ngn1) v(ngn2) v(ngn3) v(ngn4) v(ngn5) v(ngn6) v(ngn7) v(ngn8) v(ngn9) v(ngn10)

.control
run
write stress.raw
.endc
.end
