resonator2 left ringing after one charge packet

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/clock_tree.spice
.include blocks/bias_split.spice
vvdd vdd 0 pwl(0 0 1u {vdd})
.include benches/resonator_env.spice

* zero sources whose corners hold the step under 1 ns after each clock edge,
* as in the modulator testbench
.include benches/step_grid.spice

* resonator2 is fed from the testbench, resonator1 stays idle as a load
xres1 vdd 0 inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 0 0
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 x1p x1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator

vinp inp_src 0 pwl(0 0 1u {vcm})
vinn inn_src 0 pwl(0 0 1u {vcm})
rinp inp_src inp 1k
rinn inn_src inn 1k

* 0.2 V differential during the p1 of period 7 only, a packet of 0.12 V
.param packet=0.2
vxp x1p_src 0 pwl(0 0 1u {vcm} 17.52u {vcm} 17.522u {vcm + packet / 2} 18.8u {vcm + packet / 2} 18.802u {vcm})
vxn x1n_src 0 pwl(0 0 1u {vcm} 17.52u {vcm} 17.522u {vcm - packet / 2} 18.8u {vcm - packet / 2} 18.802u {vcm})
rxp x1p_src x1p 1k
rxn x1n_src x1n 1k

.save v(y2p) v(y2n)

* y2 is read 5 ns before the clock edge that ends p1e, one row per period, so the
* packet first returns in row 9
.control
tran 2.5u 66.265u 1.265u 10n
linearize v(y2p) v(y2n)
let y2 = v(y2p) - v(y2n)
wrdata ring.txt y2
.endc
.end
