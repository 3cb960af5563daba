resonator1 and resonator2 differential loop gain with the switches held in each phase

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/bias_split.spice

.param held=2
vvdd vdd 0 {vdd}
.include benches/held_phase.spice

* Middlebrook double injection where resonator1_loop and resonator2_loop place
* it, one injection at a time
vc1p xres1.xota.dp y1p dc 0 ac 0
vc1n xres1.xota.dn y1n dc 0 ac 0
ic1p 0 y1p dc 0 ac 0
ic1n 0 y1n dc 0 ac 0
vd2p xres2.xcra_p.1 xres2.ap1 dc 0 ac 0
vd2n xres2.xcra_n.1 xres2.ap2 dc 0 ac 0
id2p 0 xres2.ap1 dc 0 ac 0
id2n 0 xres2.ap2 dc 0 ac 0

.control
let pi = 3.14159265

* integrating phase
op
.include benches/held_point.spice
reset
alter @vc1p[acmag] = 1
alter @vc1n[acmag] = -1
ac dec 40 100 100meg
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @ic1p[acmag] = 1
alter @ic1n[acmag] = -1
ac dec 40 100 100meg
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter @vd2p[acmag] = 1
alter @vd2n[acmag] = -1
ac dec 40 100 100meg
alter @vd2p[acmag] = 0
alter @vd2n[acmag] = 0
alter @id2p[acmag] = 1
alter @id2n[acmag] = -1
ac dec 40 100 100meg
alter @id2p[acmag] = 0
alter @id2n[acmag] = 0

* reconnection phase
.include benches/held_p1.spice
.include benches/held_point.spice
reset
alter @vc1p[acmag] = 1
alter @vc1n[acmag] = -1
ac dec 40 100 100meg
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @ic1p[acmag] = 1
alter @ic1n[acmag] = -1
ac dec 40 100 100meg
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter @vd2p[acmag] = 1
alter @vd2n[acmag] = -1
ac dec 40 100 100meg
alter @vd2p[acmag] = 0
alter @vd2n[acmag] = 0
alter @id2p[acmag] = 1
alter @id2n[acmag] = -1
ac dec 40 100 100meg

* loop gains, in the order of the runs above
let tv = -(ac1.v(xres1.xota.dp) - ac1.v(xres1.xota.dn)) / (ac1.v(y1p) - ac1.v(y1n))
let id = ac2.i(vc1p) - ac2.i(vc1n)
let ti = -id / (id + 2)
let loop1_p2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(xres2.xcra_p.1) - ac3.v(xres2.xcra_n.1)) / (ac3.v(xres2.ap1) - ac3.v(xres2.ap2))
let id = ac4.i(vd2p) - ac4.i(vd2n)
let ti = -id / (id + 2)
let loop2_p2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(xres1.xota.dp) - ac5.v(xres1.xota.dn)) / (ac5.v(y1p) - ac5.v(y1n))
let id = ac6.i(vc1p) - ac6.i(vc1n)
let ti = -id / (id + 2)
let loop1_p1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac7.v(xres2.xcra_p.1) - ac7.v(xres2.xcra_n.1)) / (ac7.v(xres2.ap1) - ac7.v(xres2.ap2))
let id = ac8.i(vd2p) - ac8.i(vd2n)
let ti = -id / (id + 2)
let loop2_p1 = (tv * ti - 1) / (tv + ti + 2)

let phase = cph(loop1_p2)
meas ac loop1_p2_crossover_hz when vdb(loop1_p2)=0 fall=1
meas ac loop1_p2_phase find phase when vdb(loop1_p2)=0 fall=1
let phase = cph(loop2_p2)
meas ac loop2_p2_crossover_hz when vdb(loop2_p2)=0 fall=1
meas ac loop2_p2_phase find phase when vdb(loop2_p2)=0 fall=1
let phase = cph(loop1_p1)
meas ac loop1_p1_crossover_hz when vdb(loop1_p1)=0 fall=1
meas ac loop1_p1_phase find phase when vdb(loop1_p1)=0 fall=1
let phase = cph(loop2_p1)
meas ac loop2_p1_crossover_hz when vdb(loop2_p1)=0 fall=1
meas ac loop2_p1_phase find phase when vdb(loop2_p1)=0 fall=1
let loop1_p2_margin_deg = 180 + loop1_p2_phase * 180 / pi
let loop2_p2_margin_deg = 180 + loop2_p2_phase * 180 / pi
let loop1_p1_margin_deg = 180 + loop1_p1_phase * 180 / pi
let loop2_p1_margin_deg = 180 + loop2_p1_phase * 180 / pi
print loop1_p2_margin_deg loop2_p2_margin_deg loop1_p1_margin_deg loop2_p1_margin_deg
.endc
.end
