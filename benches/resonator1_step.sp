resonator1 settling of a 300 mV step

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/clock_tree.spice
.include blocks/bias_split.spice
vvdd vdd 0 pwl(0 0 1u {vdd})
.include benches/resonator_env.spice

* the resonators with their real loads, the loop opened after the comparator
xres1 vdd 0 inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator

* bit and bitb both low keep the dac open, so a period adds no charge. One
* period with bitb high adds k1 (u + 0.6 V) with k1 = 10/23.
.param step_input=0.09
.param packets=1
vinp inp_src 0 pwl(0 0 1u {vcm + step_input / 2})
vinn inn_src 0 pwl(0 0 1u {vcm - step_input / 2})
rinp inp_src inp 1k
rinn inn_src inn 1k
vbit bit_src 0 0
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 20.1u 0 20.101u {vdd} {20.1u + packets * 2.5u - 0.05u} {vdd} {20.1u + packets * 2.5u - 0.049u} 0)
rbitb bitb_src bitb 1k

.save v(y1p) v(y1n) v(xclocks.p2e) v(p1)
.save v(xres1.sp) v(xres1.sn) v(y2p) v(y2n) v(xres2.sp) v(xres2.sn)
.csparam packets={packets}

.control
* 300 mV step in the p2 of period 8. The step is held under 1 ns, because
* steps of 3 to 4 ns across the RC ramps of the clock generator ended in a
* diverged Newton iterate at ss_hot and ff_hot.
tran 2.5u 25.1u 0 1n
let y1 = v(y1p) - v(y1n)
meas tran t_transfer when v(xclocks.p2e)=0.5 rise=1 td=21u
meas tran y_final find y1 at=22.45u
let error = abs(y1 - y_final)
meas tran t_settled when error=0.0003 cross=last from=21.2u to=22.45u
meas tran y_step find y1 at=22.45u
let settle_ns = (t_settled - t_transfer) * 1e9
let step_mv = y_step * 1000
print settle_ns step_mv
wrdata step.txt y1

* levels at the end of p2 before the step, beside the held operating points
let sum1_cm = 500*(v(xres1.sp) + v(xres1.sn))
let out1_cm = 500*(v(y1p) + v(y1n))
let out1_dm = 1000*(v(y1p) - v(y1n))
let sum2_cm = 500*(v(xres2.sp) + v(xres2.sn))
let out2_cm = 500*(v(y2p) + v(y2n))
let out2_dm = 1000*(v(y2p) - v(y2n))
meas tran p2_end_sum1_cm_mv find sum1_cm when v(xclocks.p2e)=0.5 fall=1 td=19u
meas tran p2_end_out1_cm_mv find out1_cm when v(xclocks.p2e)=0.5 fall=1 td=19u
meas tran p2_end_out1_dm_mv find out1_dm when v(xclocks.p2e)=0.5 fall=1 td=19u
meas tran p2_end_sum2_cm_mv find sum2_cm when v(xclocks.p2e)=0.5 fall=1 td=19u
meas tran p2_end_out2_cm_mv find out2_cm when v(xclocks.p2e)=0.5 fall=1 td=19u
meas tran p2_end_out2_dm_mv find out2_dm when v(xclocks.p2e)=0.5 fall=1 td=19u
.endc
.end
