* supply, references, bias and clock of the resonator testbenches
vrp vrp_src 0 pwl(0 0 1u {vrefp})
vrn vrn_src 0 pwl(0 0 1u {vrefn})
vcm vcm_src 0 pwl(0 0 1u {vcm})
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
rcm vcm_src vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n
ibias vdd ibias pwl(0 0 1u 2u)
vclk clk_src 0 pulse(0 {vdd} 20n 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

xclocks vdd 0 vcm clk p1 p2 p2b strobe g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx clock_tree
xbias vdd 0 ibias ib1 ib2 bias_split
