.subckt clock_tree vdd vss vcm clk p1 p2 p2b strobe g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx

xclock vdd vss clk p1 p1e p2 p2e p2b as bs ax bx strobe clock_gen

* one booster per switch group, shared by both resonators and the summer
xbp1 vdd vss vcm p1_late g_p1 booster
xbp1e vdd vss vcm p1e g_p1e booster
xbp2 vdd vss vcm p2 g_p2 booster
xbp2e vdd vss vcm p2e g_p2e booster
xbas vdd vss vcm as g_as booster
xbbs vdd vss vcm bs g_bs booster
xbax vdd vss vcm ax g_ax booster
xbbx vdd vss vcm bx g_bx booster

* The p1 gates rise about 20 ns after p1 and fall with it. At the rise of p1
* the bootstrap switches join Cs1 to inp and inn, whose 1 kOhm sources take
* about 10 ns to refill the dip, and a gate already boosted on those nets would
* see more than 1.55 V at ff_hot. The delay ends in an inverter, because a slow
* edge into the booster loses part of its boost.
xrp1 strobe p1_wait p1_wait rppd w=0.5u l=230u
xcp1 p1_wait vss cap_cmim w=14u l=14u
xmp1 p1_wait p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 p1_late p1_wait vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 p1_late p1_wait vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates, removed once drawn
cw_g_p1 g_p1 vss 30f
cw_g_p1e g_p1e vss 20f
cw_g_p2 g_p2 vss 30f
cw_g_p2e g_p2e vss 20f
cw_g_as g_as vss 30f
cw_g_bs g_bs vss 30f
cw_g_ax g_ax vss 30f
cw_g_bx g_bx vss 30f
.ends clock_tree
