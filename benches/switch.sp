boosted NMOS switch on-resistance and series pole

vsup vdd 0 {vdd}
vref vcm_src 0 {vcm}
rref vcm_src vcm 50
cref vcm 0 1n

vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

xdrv vdd 0 vcm clk gate booster
cw_gate gate 0 30f ; wire estimate

* one switch at each level of the swing, tested with about 1 uA
vl1 d1 0 0.4
xs1 d1 gate s1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vt1 t1 0 0.3
rt1 s1 t1 100k
vl2 d2 0 0.5
xs2 d2 gate s2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vt2 t2 0 0.4
rt2 s2 t2 100k
vl3 d3 0 0.6
xs3 d3 gate s3 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vt3 t3 0 0.5
rt3 s3 t3 100k
vl4 d4 0 0.7
xs4 d4 gate s4 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vt4 t4 0 0.6
rt4 s4 t4 100k
vl5 d5 0 0.8
xs5 d5 gate s5 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vt5 t5 0 0.7
rt5 s5 t5 100k

* five more gates so that the booster sees its full load
xs6 vcm gate vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs7 vcm gate vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs8 vcm gate vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs9 vcm gate vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs10 vcm gate vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
tran 0.5n 7.5u
meas tran vs1 find v(s1) at=6.2u
let ron1 = (0.4 - vs1)*100k/(vs1 - 0.3)
meas tran vs2 find v(s2) at=6.2u
let ron2 = (0.5 - vs2)*100k/(vs2 - 0.4)
meas tran vs3 find v(s3) at=6.2u
let ron3 = (0.6 - vs3)*100k/(vs3 - 0.5)
meas tran vs4 find v(s4) at=6.2u
let ron4 = (0.7 - vs4)*100k/(vs4 - 0.6)
meas tran vs5 find v(s5) at=6.2u
let ron5 = (0.8 - vs5)*100k/(vs5 - 0.7)
let ron = vector(5)
let ron[0] = ron1
let ron[1] = ron2
let ron[2] = ron3
let ron[3] = ron4
let ron[4] = ron5
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)

* two switches in series with one 2.14 pF feedback capacitor
let series_pole_mhz = 1/(2*pi*2*ron_max_ohm*2.14p)/1e6
let pole_to_crossover = series_pole_mhz/4

let gc = v(gate) - v(s1)
let max_gate_channel_v = vecmax(gc)
let gc = v(gate) - v(s2)
if vecmax(gc) gt max_gate_channel_v
  let max_gate_channel_v = vecmax(gc)
end
let gc = v(gate) - v(s3)
if vecmax(gc) gt max_gate_channel_v
  let max_gate_channel_v = vecmax(gc)
end
let gc = v(gate) - v(s4)
if vecmax(gc) gt max_gate_channel_v
  let max_gate_channel_v = vecmax(gc)
end
let gc = v(gate) - v(s5)
if vecmax(gc) gt max_gate_channel_v
  let max_gate_channel_v = vecmax(gc)
end
meas tran vgate find v(gate) at=6.2u

print ron1
print ron3
print ron5
print ron_min_ohm
print ron_max_ohm
print series_pole_mhz
print pole_to_crossover
print max_gate_channel_v
.endc
.end
