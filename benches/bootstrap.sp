bootstrapped input switch: on-resistance, tracking and oxide voltage

vsup vdd 0 {vdd}
vsupsw vdd_sw 0 {vdd}
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
crn vrefn 0 1n

vp1 p1_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0 5n 5n 1.230u 2.5u)
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse(0 {vdd} 1.265u 5n 5n 1.215u 2.5u)
rp2 p2_src p2 50

* differential 100 kHz input, 0.3 V peak, through 1 kOhm per side
vinp sp 0 sin({vcm} 0.15 100k 0 0 30)
vinn sn 0 sin({vcm} -0.15 100k 0 0 30)
rinp sp inp 1k
rinn sn inn 1k

xsp vdd_sw 0 p1 inp outp bootstrap_switch
xsn vdd 0 p1 inn outn bootstrap_switch
cs1p outp topp 1p
cs1n outn topn 1p
cw_topp topp 0 20f ; wire estimate
cw_topn topn 0 20f ; wire estimate

* top plates held at vcm by boosted switches, opened by p1e before p1 falls
vref vcm_src 0 {vcm}
rref vcm_src vcm 50
cref vcm 0 1n
xb1 vdd 0 vcm p1e g1 booster
xb2 vdd 0 vcm p2 g2 booster
xt1p topp g1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt1n topn g1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2p topp g2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2n topn g2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
csump outp 0 0.1p
csumn outn 0 0.1p

* dac switches return each plate to vrefn in p2
xdp outp p2 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn outn p2 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on-resistance at seven input levels, about 1 uA each
vl1 d1 0 0.45
xr1 vdd 0 p1 d1 s1 bootstrap_switch
vt1 t1 0 0.35
rt1 s1 t1 100k
cl1 s1 0 1.1p
vl2 d2 0 0.5
xr2 vdd 0 p1 d2 s2 bootstrap_switch
vt2 t2 0 0.40
rt2 s2 t2 100k
cl2 s2 0 1.1p
vl3 d3 0 0.55
xr3 vdd 0 p1 d3 s3 bootstrap_switch
vt3 t3 0 0.45
rt3 s3 t3 100k
cl3 s3 0 1.1p
vl4 d4 0 0.6
xr4 vdd 0 p1 d4 s4 bootstrap_switch
vt4 t4 0 0.50
rt4 s4 t4 100k
cl4 s4 0 1.1p
vl5 d5 0 0.65
xr5 vdd 0 p1 d5 s5 bootstrap_switch
vt5 t5 0 0.55
rt5 s5 t5 100k
cl5 s5 0 1.1p
vl6 d6 0 0.7
xr6 vdd 0 p1 d6 s6 bootstrap_switch
vt6 t6 0 0.60
rt6 s6 t6 100k
cl6 s6 0 1.1p
vl7 d7 0 0.75
xr7 vdd 0 p1 d7 s7 bootstrap_switch
vt7 t7 0 0.65
rt7 s7 t7 100k
cl7 s7 0 1.1p

.control
tran 0.5n 20u
meas tran vs1 find v(s1) at=18.7u
let r1 = (0.45 - vs1)*100k/(vs1 - 0.35)
meas tran vs2 find v(s2) at=18.7u
let r2 = (0.5 - vs2)*100k/(vs2 - 0.40)
meas tran vs3 find v(s3) at=18.7u
let r3 = (0.55 - vs3)*100k/(vs3 - 0.45)
meas tran vs4 find v(s4) at=18.7u
let r4 = (0.6 - vs4)*100k/(vs4 - 0.50)
meas tran vs5 find v(s5) at=18.7u
let r5 = (0.65 - vs5)*100k/(vs5 - 0.55)
meas tran vs6 find v(s6) at=18.7u
let r6 = (0.7 - vs6)*100k/(vs6 - 0.60)
meas tran vs7 find v(s7) at=18.7u
let r7 = (0.75 - vs7)*100k/(vs7 - 0.65)
let ron = vector(7)
let ron[0] = r1
let ron[1] = r2
let ron[2] = r3
let ron[3] = r4
let ron[4] = r5
let ron[5] = r6
let ron[6] = r7
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)
let ron_spread_pct = 100*(ron_max_ohm - ron_min_ohm)/ron_min_ohm

* charge sampled on cs1 at p1e fall against the source at that instant
let dsrc = v(sp) - v(sn)
let dhold = v(outp) - v(topp) - v(outn) + v(topn)
let err = vector(6)
meas tran tf0 when v(p1e)=0.5*v(vdd) fall=1 from=6.15u to=6.35u
meas tran vsrc0 find dsrc at=tf0
meas tran vhold0 find dhold at=6.2605u
let err[0] = abs(vhold0 - vsrc0)
meas tran tf1 when v(p1e)=0.5*v(vdd) fall=1 from=8.65u to=8.85u
meas tran vsrc1 find dsrc at=tf1
meas tran vhold1 find dhold at=8.7605u
let err[1] = abs(vhold1 - vsrc1)
meas tran tf2 when v(p1e)=0.5*v(vdd) fall=1 from=11.15u to=11.35u
meas tran vsrc2 find dsrc at=tf2
meas tran vhold2 find dhold at=11.2605u
let err[2] = abs(vhold2 - vsrc2)
meas tran tf3 when v(p1e)=0.5*v(vdd) fall=1 from=13.65u to=13.85u
meas tran vsrc3 find dsrc at=tf3
meas tran vhold3 find dhold at=13.7605u
let err[3] = abs(vhold3 - vsrc3)
meas tran tf4 when v(p1e)=0.5*v(vdd) fall=1 from=16.15u to=16.35u
meas tran vsrc4 find dsrc at=tf4
meas tran vhold4 find dhold at=16.2605u
let err[4] = abs(vhold4 - vsrc4)
meas tran tf5 when v(p1e)=0.5*v(vdd) fall=1 from=18.65u to=18.85u
meas tran vsrc5 find dsrc at=tf5
meas tran vhold5 find dhold at=18.7605u
let err[5] = abs(vhold5 - vsrc5)
let track_error_mv = 1e3*vecmax(err)
let track_error_pct = 100*vecmax(err)/0.3

let gs = v(xsp.gate) - v(inp)
let max_gate_source_v = vecmax(gs)
let gs = v(xsn.gate) - v(inn)
if vecmax(gs) gt max_gate_source_v
  let max_gate_source_v = vecmax(gs)
end
let ox = v(xsp.top) - v(xsp.ctl)
let max_pass_gate_v = vecmax(ox)
let max_oxide_v = max_pass_gate_v
let ox = v(xsp.gate) - v(xsp.bot)
if vecmax(ox) gt max_oxide_v
  let max_oxide_v = vecmax(ox)
end
let ox = v(xsp.gate) - v(outp)
if vecmax(ox) gt max_oxide_v
  let max_oxide_v = vecmax(ox)
end
let ox = v(xsp.gate) - v(xsp.ctl)
if vecmax(ox) gt max_oxide_v
  let max_oxide_v = vecmax(ox)
end
meas tran vsupply avg v(vdd) from=0 to=1u
let gate_over_vdd_v = max_gate_source_v - vsupply

let ron_low_ohm = r1
let ron_mid_ohm = r4
let ron_high_ohm = r7
meas tran isw avg i(vsupsw) from=15u to=17.5u
let supply_ua = -1e6*isw
print ron_low_ohm
print ron_mid_ohm
print ron_high_ohm
print ron_min_ohm
print ron_max_ohm
print ron_spread_pct
print track_error_mv
print track_error_pct
print max_gate_source_v
print max_pass_gate_v
print max_oxide_v
print gate_over_vdd_v
print supply_ua
.endc
.end
