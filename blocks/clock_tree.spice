.subckt clock_tree vdd vss vcm clk p1 p2 p2b strobe g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx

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
