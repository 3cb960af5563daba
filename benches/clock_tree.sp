clock tree run cost over 20 us

.include blocks/clock_tree.spice

vsup vdd 0 {vdd}
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 1n
vclk clk_src 0 pulse(0 {vdd} 20n 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

* zero sources whose corners hold the step under 1 ns after each clock edge,
* as in the modulator testbench
.include benches/step_grid.spice

xtree vdd 0 vcm clk p1 p2 p2b strobe g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx clock_tree

* switch gates of each group
cg1 g_p1 0 100f
cg2 g_p1e 0 100f
cg3 g_p2 0 100f
cg4 g_p2e 0 100f
cg5 g_as 0 100f
cg6 g_bs 0 100f
cg7 g_ax 0 100f
cg8 g_bx 0 100f

* logic loads of the summer, the dac gating and the comparator
cp1 p1 0 20f
cp2 p2 0 20f
cp2b p2b 0 20f
cstrobe strobe 0 20f

.save v(g_p1) v(g_p2) v(g_as) i(vsup)

* the same step limit as the modulator testbench
.control
tran 2.5u 20u 0 10n
meas tran isupply avg i(vsup) from=10u to=20u
let supply_ua = -1e6*isupply
let time_points = length(time)
let points_per_us = time_points/20
print supply_ua
print time_points
print points_per_us
rusage all
.endc
.end
