.subckt modulator vdd vss inp inn vrefp vrefn vcm clk ibias bit

xclocks vdd vss vcm clk p1 p2 p2b strobe g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx clock_tree
xbias vdd vss ibias ib1 ib2 bias_split

xres1 vdd vss inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd vss y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd vss inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd vss qp qn strobe bit bitb comparator

* wire estimates, removed once drawn
cw_y1p y1p vss 30f
cw_y1n y1n vss 30f
cw_y2p y2p vss 30f
cw_y2n y2n vss 30f
.ends modulator
