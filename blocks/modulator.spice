.subckt modulator vdd vss inp inn vrefp vrefn vcm clk ibias bit

xclock vdd vss clk p1 p1e p2 p2e p2b as bs ax bx strobe clock_gen

* one booster per switch group, shared by both resonators and the summer
xbp1 vdd vss vcm p1 g_p1 booster
xbp1e vdd vss vcm p1e g_p1e booster
xbp2 vdd vss vcm p2 g_p2 booster
xbp2e vdd vss vcm p2e g_p2e booster
xbas vdd vss vcm as g_as booster
xbbs vdd vss vcm bs g_bs booster
xbax vdd vss vcm ax g_ax booster
xbbx vdd vss vcm bx g_bx booster

* bias split, 2 uA in and 1 uA to each ota
xmb0a ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb0b ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1 pbias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 ib1 pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 ib2 pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xres1 vdd vss inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd vss y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd vss inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd vss qp qn strobe bit bitb comparator

* wire estimates, removed once drawn
cw_g_p1 g_p1 vss 30f
cw_g_p1e g_p1e vss 20f
cw_g_p2 g_p2 vss 30f
cw_g_p2e g_p2e vss 20f
cw_g_as g_as vss 30f
cw_g_bs g_bs vss 30f
cw_g_ax g_ax vss 30f
cw_g_bx g_bx vss 30f
cw_y1p y1p vss 30f
cw_y1n y1n vss 30f
cw_y2p y2p vss 30f
cw_y2n y2n vss 30f
.ends modulator
