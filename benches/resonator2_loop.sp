resonator2 loop gain with the switches held in a phase

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/bias_split.spice

.param held=2
.param dmv=1 dmi=0 cmv=0 cmi=0
vvdd vdd 0 {vdd}
.include benches/held_phase.spice

* Middlebrook double injection. The differential probe sits across the series
* resistance of the active feedback pair, where the resonator closes its loop,
* antisymmetric on the two sides. The common-mode probe sits across the ota's
* output resistors, which every common-mode path passes, symmetric.
vdp xres2.xcra_p.1 xres2.ap1 dc 0 ac {dmv}
vdn xres2.xcra_n.1 xres2.ap2 dc 0 ac {-dmv}
idp 0 xres2.ap1 dc 0 ac {dmi}
idn 0 xres2.ap2 dc 0 ac {-dmi}
vcp xres2.xota.dp y2p dc 0 ac {cmv}
vcn xres2.xota.dn y2n dc 0 ac {cmv}
icp 0 y2p dc 0 ac {cmi}
icn 0 y2n dc 0 ac {cmi}

.control
let pi = 3.14159265

* held operating point, to set beside the end of p2 in resonator1_step
op
let op_sum_cm_mv = 500*(v(xres2.sp) + v(xres2.sn))
let op_sum_dm_mv = 1000*(v(xres2.sp) - v(xres2.sn))
let op_out_cm_mv = 500*(v(y2p) + v(y2n))
let op_out_dm_mv = 1000*(v(y2p) - v(y2n))
echo "op_sum_cm_mv = $&op_sum_cm_mv"
echo "op_sum_dm_mv = $&op_sum_dm_mv"
echo "op_out_cm_mv = $&op_out_cm_mv"
echo "op_out_dm_mv = $&op_out_dm_mv"

* Each phase's point is solved once and then held by the nodesets, so every
* analysis after it starts on that point. Searched again from the usual
* nodesets, the point was lost at ss_cold_hv and fs_cold.
.include benches/held_point.spice
reset

* integrating phase, differential loop
ac dec 40 100 100meg
alterparam dmv = 0
alterparam dmi = 1
reset
ac dec 40 100 100meg
let tv = -(ac1.v(xres2.xcra_p.1) - ac1.v(xres2.xcra_n.1)) / (ac1.v(xres2.ap1) - ac1.v(xres2.ap2))
let id = i(vdp) - i(vdn)
let ti = -id / (id + 2)
let dm_loop = (tv * ti - 1) / (tv + ti + 2)
meas ac dm_crossover_hz when vdb(dm_loop)=0 fall=1
let dm_loop_phase = cph(dm_loop)
meas ac dm_phase find dm_loop_phase when vdb(dm_loop)=0 fall=1
let dm_phase_margin_deg = 180 + dm_phase * 180 / pi
let dm_crossover_mhz = dm_crossover_hz / 1e6
print dm_phase_margin_deg dm_crossover_mhz

* integrating phase, common-mode loop
alterparam dmi = 0
alterparam cmv = 1
reset
ac dec 40 100 100meg
alterparam cmv = 0
alterparam cmi = 1
reset
ac dec 40 100 100meg
let tv = -(ac3.v(xres2.xota.dp) + ac3.v(xres2.xota.dn)) / (ac3.v(y2p) + ac3.v(y2n))
let ic = i(vcp) + i(vcn)
let ti = -ic / (ic + 2)
let cm_loop = (tv * ti - 1) / (tv + ti + 2)
meas ac cm_crossover_hz when vdb(cm_loop)=0 fall=1
let cm_loop_phase = cph(cm_loop)
meas ac cm_phase find cm_loop_phase when vdb(cm_loop)=0 fall=1
let cm_phase_margin_deg = 180 + cm_phase * 180 / pi
let cm_crossover_mhz = cm_crossover_hz / 1e6
print cm_phase_margin_deg cm_crossover_mhz

* reconnection phase, differential loop
alterparam cmi = 0
alterparam dmv = 1

* gates switched with no reset
.include benches/held_p1.spice
let op_p1_sum_cm_mv = 500*(v(xres2.sp) + v(xres2.sn))
let op_p1_out_cm_mv = 500*(v(y2p) + v(y2n))
echo "op_p1_sum_cm_mv = $&op_p1_sum_cm_mv"
echo "op_p1_out_cm_mv = $&op_p1_out_cm_mv"
.include benches/held_point.spice
reset
ac dec 40 100 100meg
alterparam dmv = 0
alterparam dmi = 1
reset
ac dec 40 100 100meg
let tv = -(ac5.v(xres2.xcra_p.1) - ac5.v(xres2.xcra_n.1)) / (ac5.v(xres2.ap1) - ac5.v(xres2.ap2))
let id = i(vdp) - i(vdn)
let ti = -id / (id + 2)
let p1_loop = (tv * ti - 1) / (tv + ti + 2)
meas ac p1_crossover_hz when vdb(p1_loop)=0 fall=1
let p1_loop_phase = cph(p1_loop)
meas ac p1_phase find p1_loop_phase when vdb(p1_loop)=0 fall=1
let p1_dm_phase_margin_deg = 180 + p1_phase * 180 / pi
let p1_dm_crossover_mhz = p1_crossover_hz / 1e6
print p1_dm_phase_margin_deg p1_dm_crossover_mhz
.endc
.end
