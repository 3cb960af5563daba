resonator1 loop gain with the switches held in a phase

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

* Middlebrook double injection across the ota's output resistors, which every
* path from the output to the summing nodes passes: antisymmetric on the two
* sides for the differential loop, symmetric for the common-mode loop. The
* drawn resonator1 has no single branch of a feedback pair, so the
* differential probe can't sit in the pair.
vcp xres1.xota.dp y1p dc 0 ac {cmv + dmv}
vcn xres1.xota.dn y1n dc 0 ac {cmv - dmv}
icp 0 y1p dc 0 ac {cmi + dmi}
icn 0 y1n dc 0 ac {cmi - dmi}

.control
let pi = 3.14159265

* held operating point, to set beside the end of p2 in resonator1_step
op
let op_sum_cm_mv = 500*(v(xres1.sp) + v(xres1.sn))
let op_sum_dm_mv = 1000*(v(xres1.sp) - v(xres1.sn))
let op_out_cm_mv = 500*(v(y1p) + v(y1n))
let op_out_dm_mv = 1000*(v(y1p) - v(y1n))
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
let tv = -(ac1.v(xres1.xota.dp) - ac1.v(xres1.xota.dn)) / (ac1.v(y1p) - ac1.v(y1n))
let id = i(vcp) - i(vcn)
let ti = -id / (id + 2)
let dm_loop = (tv * ti - 1) / (tv + ti + 2)
meas ac dm_crossover_hz when vdb(dm_loop)=0 fall=1
let dm_loop_phase = cph(dm_loop)
meas ac dm_phase find dm_loop_phase when vdb(dm_loop)=0 fall=1
let dm_phase_margin_deg = 180 + dm_phase * 180 / pi
let dm_crossover_mhz = dm_crossover_hz / 1e6
print dm_phase_margin_deg dm_crossover_mhz
let dm_loop_db = vdb(dm_loop)
wrdata loop_gain.txt dm_loop_db dm_loop_phase

* integrating phase, common-mode loop
alterparam dmi = 0
alterparam cmv = 1
reset
ac dec 40 100 100meg
alterparam cmv = 0
alterparam cmi = 1
reset
ac dec 40 100 100meg
let tv = -(ac3.v(xres1.xota.dp) + ac3.v(xres1.xota.dn)) / (ac3.v(y1p) + ac3.v(y1n))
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
let op_p1_sum_cm_mv = 500*(v(xres1.sp) + v(xres1.sn))
let op_p1_out_cm_mv = 500*(v(y1p) + v(y1n))
echo "op_p1_sum_cm_mv = $&op_p1_sum_cm_mv"
echo "op_p1_out_cm_mv = $&op_p1_out_cm_mv"
.include benches/held_point.spice
reset
ac dec 40 100 100meg
alterparam dmv = 0
alterparam dmi = 1
reset
ac dec 40 100 100meg
let tv = -(ac5.v(xres1.xota.dp) - ac5.v(xres1.xota.dn)) / (ac5.v(y1p) - ac5.v(y1n))
let id = i(vcp) - i(vcn)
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
