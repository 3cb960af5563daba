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

* differential probe across the series resistance of the active feedback pair,
* antisymmetric on the two sides, Tian's voltage and current injection
vdp xres2.xcra_p.1 xres2.ap1 dc 0 ac {dmv}
vdn xres2.xcra_n.1 xres2.ap2 dc 0 ac {-dmv}
idp 0 xres2.ap1 dc 0 ac {dmi}
idn 0 xres2.ap2 dc 0 ac {-dmi}

* common-mode probe across the sense resistor of the ota
vcp xres2.xota.ocm xres2.xota.cmg dc 0 ac {cmv}
icp 0 xres2.xota.cmg dc 0 ac {cmi}

.control
let pi = 3.14159265

* integrating phase, differential loop
ac dec 40 100 100meg
alterparam dmv = 0
alterparam dmi = 1
reset
ac dec 40 100 100meg
let vb1 = ac1.v(xres2.ap1)
let i1 = ac1.i(vdp)
let vb2 = v(xres2.ap1)
let i2 = i(vdp)
let ratio = vb2 * i1 / i2
let alpha = (vb1 + 1 - ratio) / (vb1 - ratio)
let zload = vb1 / i1
let zdrive = (alpha - 1) * vb2 / i2
let dm_loop = -alpha * zload / (zload + zdrive)
meas ac dm_crossover_hz when vdb(dm_loop)=0
meas ac dm_phase find vp(dm_loop) when vdb(dm_loop)=0
let dm_phase_margin_deg = 180 + dm_phase * 180 / pi
let dm_crossover_mhz = dm_crossover_hz / 1e6
print dm_phase_margin_deg dm_crossover_mhz

* integrating phase, common-mode loop at the sense pair
alterparam dmi = 0
alterparam cmv = 1
reset
ac dec 40 100 100meg
alterparam cmv = 0
alterparam cmi = 1
reset
ac dec 40 100 100meg
let vb1 = ac3.v(xres2.xota.cmg)
let i1 = ac3.i(vcp)
let vb2 = v(xres2.xota.cmg)
let i2 = i(vcp)
let ratio = vb2 * i1 / i2
let alpha = (vb1 + 1 - ratio) / (vb1 - ratio)
let zload = vb1 / i1
let zdrive = (alpha - 1) * vb2 / i2
let cm_loop = -alpha * zload / (zload + zdrive)
meas ac cm_crossover_hz when vdb(cm_loop)=0
meas ac cm_phase find vp(cm_loop) when vdb(cm_loop)=0
let cm_phase_margin_deg = 180 + cm_phase * 180 / pi
let cm_crossover_mhz = cm_crossover_hz / 1e6
print cm_phase_margin_deg cm_crossover_mhz

* reconnection phase, differential loop
alterparam held = 1
alterparam cmi = 0
alterparam dmv = 1
reset
ac dec 40 100 100meg
alterparam dmv = 0
alterparam dmi = 1
reset
ac dec 40 100 100meg
let vb1 = ac5.v(xres2.ap1)
let i1 = ac5.i(vdp)
let vb2 = v(xres2.ap1)
let i2 = i(vdp)
let ratio = vb2 * i1 / i2
let alpha = (vb1 + 1 - ratio) / (vb1 - ratio)
let zload = vb1 / i1
let zdrive = (alpha - 1) * vb2 / i2
let p1_loop = -alpha * zload / (zload + zdrive)
meas ac p1_crossover_hz when vdb(p1_loop)=0
meas ac p1_phase find vp(p1_loop) when vdb(p1_loop)=0
let p1_dm_phase_margin_deg = 180 + p1_phase * 180 / pi
let p1_dm_crossover_mhz = p1_crossover_hz / 1e6
print p1_dm_phase_margin_deg p1_dm_crossover_mhz
.endc
.end
