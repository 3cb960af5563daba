resonator1 left ringing after one charge packet, alone and coupled to resonator2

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

* the resonators with their real loads, the loop opened after the comparator
xres1 vdd 0 inp inn cgp cgn vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator

* The far plates of Cg sit on vcm through 100 Ohm in the first run, so that it
* measures resonator1 alone. The second run returns y2 through Cg as in the
* modulator.
.param coupled=0
rholdp vcm cgp {coupled ? 1e12 : 100}
rholdn vcm cgn {coupled ? 1e12 : 100}
rcouplep y2p cgp {coupled ? 1m : 1e12}
rcouplen y2n cgn {coupled ? 1m : 1e12}

* bit and bitb both low keep the dac open, so a period adds no charge. One
* period with bitb high (period 7) adds k1 (u + 0.6 V) with k1 = 10/23.
.param step_input=0
.param packets=1
vinp inp_src 0 pwl(0 0 1u {vcm + step_input / 2})
vinn inn_src 0 pwl(0 0 1u {vcm - step_input / 2})
rinp inp_src inp 1k
rinn inn_src inn 1k
vbit bit_src 0 0
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 17.6u 0 17.601u {vdd} {17.6u + packets * 2.5u - 0.05u} {vdd} {17.6u + packets * 2.5u - 0.049u} 0)
rbitb bitb_src bitb 1k

.save v(y1p) v(y1n)

* y1 is read 5 ns before the clock edge that ends p1e, one row per period, so the
* packet first returns in row 9
.control
tran 2.5u 66.265u 1.265u 10n
linearize v(y1p) v(y1n)
let y1 = v(y1p) - v(y1n)
wrdata ring.txt y1

alterparam coupled=1
reset
tran 2.5u 66.265u 1.265u 10n
linearize v(y1p) v(y1n)
let y1 = v(y1p) - v(y1n)
wrdata ring_coupled.txt y1
.endc
.end
