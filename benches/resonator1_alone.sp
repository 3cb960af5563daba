resonator1 alone, settling of a 300 mV step with ideal clocks

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/summer.spice
.include blocks/bias_split.spice

* supply, references and bias
vvdd vdd 0 pwl(0 0 1u {vdd})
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
xbias vdd 0 ibias ib1 ib2 bias_split

* Phases as the clock tree gives them at tt, edges at their 50 % points. The
* boosted gates rise to vcm + 0.87 vdd, the level of the boosters at tt, and
* follow the supply ramp.
.param edge=2n
vph_p1 ph_p1 0 pulse(0 1 51.1n {edge} {edge} 1234.7n 2.5u)
vph_p1e ph_p1e 0 pulse(0 1 46.0n {edge} {edge} 1227.5n 2.5u)
vph_p2 ph_p2 0 pulse(0 1 1301.0n {edge} {edge} 1235.0n 2.5u)
vph_p2e ph_p2e 0 pulse(0 1 1300.1n {edge} {edge} 1223.6n 2.5u)
vph_as ph_as 0 pulse(0 1 46.5n {edge} {edge} 2493.9n 10u)
vph_bs ph_bs 0 pulse(0 1 2546.5n {edge} {edge} 2493.9n 10u)
vph_ax ph_ax 0 pulse(0 1 5046.5n {edge} {edge} 2493.9n 10u)
vph_bx ph_bx 0 pulse(0 1 7546.5n {edge} {edge} 2493.9n 10u)
vph_lp1 ph_lp1 0 pulse(0 1 50.6n {edge} {edge} 1233.6n 2.5u)
vph_lp2 ph_lp2 0 pulse(0 1 1300.4n {edge} {edge} 1234.1n 2.5u)
bg_p1 g_p1 0 v = v(ph_p1) * (v(vcm) + 0.87 * v(vdd))
bg_p1e g_p1e 0 v = v(ph_p1e) * (v(vcm) + 0.87 * v(vdd))
bg_p2 g_p2 0 v = v(ph_p2) * (v(vcm) + 0.87 * v(vdd))
bg_p2e g_p2e 0 v = v(ph_p2e) * (v(vcm) + 0.87 * v(vdd))
bg_as g_as 0 v = v(ph_as) * (v(vcm) + 0.87 * v(vdd))
bg_bs g_bs 0 v = v(ph_bs) * (v(vcm) + 0.87 * v(vdd))
bg_ax g_ax 0 v = v(ph_ax) * (v(vcm) + 0.87 * v(vdd))
bg_bx g_bx 0 v = v(ph_bx) * (v(vcm) + 0.87 * v(vdd))
bp1 p1 0 v = v(ph_lp1) * v(vdd)
bp2 p2 0 v = v(ph_lp2) * v(vdd)
bp2b p2b 0 v = (1 - v(ph_lp2)) * v(vdd)

xres1 vdd 0 inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1

* loads of y1: the summer and the sampling input of resonator2, whose
* summing nodes are taken as ideal at vcm. resonator2's output y2 rests at vcm.
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcs2_p tp2 bp2 cap_cmim w=8u l=8u m=3
xcs2_n tn2 bn2 cap_cmim w=8u l=8u m=3
xmb1p bp2 g_p1 y1p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n bn2 g_p1 y1n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2p bp2 g_p2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n bn2 g_p2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1p tp2 g_p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1n tn2 g_p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2p tp2 g_p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2n tn2 g_p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vy2p y2p vcm 0
vy2n y2n vcm 0
cqp qp 0 20f
cqn qn 0 20f

* One period with bitb high adds k1 (u + 0.6 V) with k1 = 10/23, and bit and
* bitb both low keep the dac open.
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

.save v(y1p) v(y1n) v(ph_p2e) v(xres1.sp) v(xres1.sn)
.csparam packets={packets}

.control
* 300 mV step in the p2 of period 8
tran 2.5u 25.1u 0 1n
let y1 = v(y1p) - v(y1n)
meas tran t_transfer when v(ph_p2e)=0.5 rise=1 td=21u
meas tran y_final find y1 at=22.45u
let error = abs(y1 - y_final)
meas tran t_settled when error=0.0003 cross=last from=21.2u to=22.45u
meas tran y_step find y1 at=22.45u
let settle_ns = (t_settled - t_transfer) * 1e9
let step_mv = y_step * 1000
print settle_ns step_mv

* levels at the end of p2 before the step
let sum1_cm = 500*(v(xres1.sp) + v(xres1.sn))
let out1_cm = 500*(v(y1p) + v(y1n))
let out1_dm = 1000*(v(y1p) - v(y1n))
meas tran p2_end_sum1_cm_mv find sum1_cm when v(ph_p2e)=0.5 fall=1 td=19u
meas tran p2_end_out1_cm_mv find out1_cm when v(ph_p2e)=0.5 fall=1 td=19u
meas tran p2_end_out1_dm_mv find out1_dm when v(ph_p2e)=0.5 fall=1 td=19u
.endc
.end
