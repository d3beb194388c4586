.subckt sr_latch S R Q QB VDD VSS

* inputs are active low: s low sets q, r low clears it
* nand q = not(s and qb)
xmqp1 Q S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ fast rise into the output load
xmqp2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmqn1 Q S qmid VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pair, twice the unit width
xmqn2 qmid QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* nand qb = not(r and q)
xmbp1 QB R VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of the q gate, equal input loads
xmbp2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmbn1 QB R bmid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmbn2 bmid Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends sr_latch
