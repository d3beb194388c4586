reecap sampling network stress: full-scale tracks, a 1 V step, power-down mid-track and mid-conversion

* supplies and references
vvdd vdd 0 {vdd}
vref_src vref_ideal 0 {vref}
rref vref_ideal vref 200
vinp_src vinp_ideal 0 pwl(0 0 318.18n 0 319.18n 1.0)
rinp vinp_ideal vinp 100
vinn_src vinn_ideal 0 pwl(0 1.0 318.18n 1.0 319.18n 0)
rinn vinn_ideal vinn 100

* controller signals, 100 ps edges
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n 22.627n 45.4545n)
vtrk trk 0 pwl(0 0 45.655n 0 45.755n {vdd} 91.109n {vdd} 91.209n 0 545.655n 0 545.755n {vdd} 591.109n {vdd} 591.209n 0 1045.655n 0 1045.755n {vdd} 1091.109n {vdd} 1091.209n 0 1454.745n 0 1454.845n {vdd} 1545.455n {vdd} 1545.555n 0 1636.564n 0 1636.664n {vdd} 1682.018n {vdd} 1682.118n 0)
vcmpen cmpen 0 pwl(0 0 91.109n 0 91.209n {vdd} 545.655n {vdd} 545.755n 0 591.109n 0 591.209n {vdd} 1045.655n {vdd} 1045.755n 0 1091.109n 0 1091.209n {vdd} 1284.091n {vdd} 1284.191n 0)
* the macro starts in power-down, as its controller needs a PD pulse to reset;
* starting with PD low from an all-zero state left the top plates near 1 V at the first track
vpd pd 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 1284.091n 0 1284.191n {vdd} 1409.091n {vdd} 1409.191n 0 1477.273n 0 1477.373n {vdd} 1590.909n {vdd} 1591.009n 0)
vwake wake 0 pwl(0.000n 0 0.100n {vdd} 91.109n {vdd} 91.209n 0 1409.091n 0 1409.191n {vdd} 1477.273n {vdd} 1477.373n 0 1590.909n 0 1591.009n {vdd} 1682.018n {vdd} 1682.118n 0)
vbp0 bp0 0 pwl(0 0 500.200n 0 500.300n {vdd} 545.655n {vdd} 545.755n 0 1000.200n 0 1000.300n {vdd} 1045.655n {vdd} 1045.755n 0)
vbp1 bp1 0 pwl(0 0 454.745n 0 454.845n {vdd} 500.200n {vdd} 500.300n 0 954.745n 0 954.845n {vdd} 1045.655n {vdd} 1045.755n 0)
vbp2 bp2 0 pwl(0 0 409.291n 0 409.391n {vdd} 454.745n {vdd} 454.845n 0 909.291n 0 909.391n {vdd} 1045.655n {vdd} 1045.755n 0)
vbp3 bp3 0 pwl(0 0 363.836n 0 363.936n {vdd} 409.291n {vdd} 409.391n 0 863.836n 0 863.936n {vdd} 1045.655n {vdd} 1045.755n 0)
vbp4 bp4 0 pwl(0 0 318.382n 0 318.482n {vdd} 363.836n {vdd} 363.936n 0 818.382n 0 818.482n {vdd} 1045.655n {vdd} 1045.755n 0)
vbp5 bp5 0 pwl(0 0 272.927n 0 273.027n {vdd} 318.382n {vdd} 318.482n 0 772.927n 0 773.027n {vdd} 1045.655n {vdd} 1045.755n 0 1272.927n 0 1273.027n {vdd} 1284.091n {vdd} 1284.191n 0)
vbp6 bp6 0 pwl(0 0 227.473n 0 227.573n {vdd} 272.927n {vdd} 273.027n 0 727.473n 0 727.573n {vdd} 1045.655n {vdd} 1045.755n 0 1227.473n 0 1227.573n {vdd} 1284.091n {vdd} 1284.191n 0)
vbp7 bp7 0 pwl(0 0 182.018n 0 182.118n {vdd} 227.473n {vdd} 227.573n 0 682.018n 0 682.118n {vdd} 1045.655n {vdd} 1045.755n 0 1182.018n 0 1182.118n {vdd} 1284.091n {vdd} 1284.191n 0)
vbp8 bp8 0 pwl(0 0 136.564n 0 136.664n {vdd} 182.018n {vdd} 182.118n 0 636.564n 0 636.664n {vdd} 1045.655n {vdd} 1045.755n 0 1136.564n 0 1136.664n {vdd} 1284.091n {vdd} 1284.191n 0)
vbp9 bp9 0 pwl(0 0 91.109n 0 91.209n {vdd} 136.564n {vdd} 136.664n 0 591.109n 0 591.209n {vdd} 1045.655n {vdd} 1045.755n 0 1091.109n 0 1091.209n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn0 bn0 0 pwl(0 0 91.109n 0 91.209n {vdd} 500.200n {vdd} 500.300n 0 545.655n 0 545.755n {vdd} 1000.200n {vdd} 1000.300n 0 1045.655n 0 1045.755n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn1 bn1 0 pwl(0 0 91.109n 0 91.209n {vdd} 454.745n {vdd} 454.845n 0 500.200n 0 500.300n {vdd} 954.745n {vdd} 954.845n 0 1045.655n 0 1045.755n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn2 bn2 0 pwl(0 0 91.109n 0 91.209n {vdd} 409.291n {vdd} 409.391n 0 454.745n 0 454.845n {vdd} 909.291n {vdd} 909.391n 0 1045.655n 0 1045.755n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn3 bn3 0 pwl(0 0 91.109n 0 91.209n {vdd} 363.836n {vdd} 363.936n 0 409.291n 0 409.391n {vdd} 863.836n {vdd} 863.936n 0 1045.655n 0 1045.755n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn4 bn4 0 pwl(0 0 91.109n 0 91.209n {vdd} 318.382n {vdd} 318.482n 0 363.836n 0 363.936n {vdd} 818.382n {vdd} 818.482n 0 1045.655n 0 1045.755n {vdd} 1284.091n {vdd} 1284.191n 0)
vbn5 bn5 0 pwl(0 0 91.109n 0 91.209n {vdd} 272.927n {vdd} 273.027n 0 318.382n 0 318.482n {vdd} 772.927n {vdd} 773.027n 0 1045.655n 0 1045.755n {vdd} 1272.927n {vdd} 1273.027n 0)
vbn6 bn6 0 pwl(0 0 91.109n 0 91.209n {vdd} 227.473n {vdd} 227.573n 0 272.927n 0 273.027n {vdd} 727.473n {vdd} 727.573n 0 1045.655n 0 1045.755n {vdd} 1227.473n {vdd} 1227.573n 0)
vbn7 bn7 0 pwl(0 0 91.109n 0 91.209n {vdd} 182.018n {vdd} 182.118n 0 227.473n 0 227.573n {vdd} 682.018n {vdd} 682.118n 0 1045.655n 0 1045.755n {vdd} 1182.018n {vdd} 1182.118n 0)
vbn8 bn8 0 pwl(0 0 91.109n 0 91.209n {vdd} 136.564n {vdd} 136.664n 0 182.018n 0 182.118n {vdd} 636.564n {vdd} 636.664n 0 1045.655n 0 1045.755n {vdd} 1136.564n {vdd} 1136.664n 0)
vbn9 bn9 0 pwl(0 0 136.564n 0 136.664n {vdd} 591.109n {vdd} 591.209n 0 1045.655n 0 1045.755n {vdd} 1091.109n {vdd} 1091.209n 0)

* timing and VCM
xphase clk trk cmpen pd topsw trkd hold clkc vdd 0 phase_gen
xvcm vcm pd wake vdd 0 vcm_gen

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

* comparator input load, both top plates
ctopp topp 0 10f
ctopn topn 0 10f

.tran 0.1n 1727n uic
.save v(vdd) v(vinp) v(vinn) v(vref) v(vcm) v(trk) v(pd) v(topsw) v(trkd) v(clkc)
+ v(gp) v(gn) v(bulkp) v(bulkn) v(topp) v(topn)
+ v(xbp.trkb) v(xbp.en) v(xbp.en_m1) v(xbp.en_m2) v(xbp.trk_drive) v(xbp.trk_rc) v(xbp.trkb_late) v(xbp.enb) v(xbp.top) v(xbp.x) v(xbp.x_mid)
+ v(xbn.trkb) v(xbn.en) v(xbn.en_m1) v(xbn.en_m2) v(xbn.trk_drive) v(xbn.trk_rc) v(xbn.trkb_late) v(xbn.enb) v(xbn.top) v(xbn.x) v(xbn.x_mid)
+ v(xcp.b0) v(xcp.b1) v(xcp.b2) v(xcp.b3) v(xcp.b4) v(xcp.b5) v(xcp.b6) v(xcp.b7) v(xcp.b8) v(xcp.b9) v(xcp.b10)
+ v(xcn.b0) v(xcn.b1) v(xcn.b2) v(xcn.b3) v(xcn.b4) v(xcn.b5) v(xcn.b6) v(xcn.b7) v(xcn.b8) v(xcn.b9) v(xcn.b10)

.control
run
write stress.raw
.endc
.end
