resonator1 settling of a 0.8 V reconnection step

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
xres1 vdd 0 inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator

* bit and bitb both low keep the dac open, so a period adds no charge. One
* period with bitb high adds k1 (u + 0.6 V) with k1 = 10/23.
.param step_input=0.32
.param packets=2
vinp inp_src 0 pwl(0 0 1u {vcm + step_input / 2})
vinn inn_src 0 pwl(0 0 1u {vcm - step_input / 2})
rinp inp_src inp 1k
rinn inn_src inn 1k
vbit bit_src 0 0
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 20.1u 0 20.101u {vdd} {20.1u + packets * 2.5u - 0.05u} {vdd} {20.1u + packets * 2.5u - 0.049u} 0)
rbitb bitb_src bitb 1k

.save v(y1p) v(y1n) v(xclocks.p2e) v(p1)
.csparam packets={packets}

.control
* 0.8 V reconnection step at the p1 of period 10, after two packets of 0.4 V
tran 2.5u 28.1u 0 10n
let y1 = v(y1p) - v(y1n)
meas tran t_reconnect when v(p1)=0.5 rise=1 td=24.9u
meas tran y1_final find y1 at=26.2u
meas tran y1_before find y1 at=24.95u
let error = abs(y1 - y1_final)
meas tran t1_settled when error=0.0008 cross=last from=25.0u to=26.2u
let p1_settle_ns = (t1_settled - t_reconnect) * 1e9
let p1_step_mv = (y1_before - y1_final) * 1000
print p1_settle_ns p1_step_mv
.endc
.end
