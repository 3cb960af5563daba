booster driving ten summing-node switch gates

vsup vdd 0 {vdd}
vref vcm_src 0 {vcm}
rref vcm_src vcm 50
cref vcm 0 1n
vlow lowsrc 0 0.4
rlow lowsrc chan 50
clow chan 0 1n

vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

xdut vdd 0 vcm clk out booster

* ten switches of W = 2 um at the lowest swing level
xs1 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs6 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs7 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs8 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs9 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs10 chan out chan 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_out out 0 30f

.control
tran 0.2n 15u
meas tran vsupply avg v(vdd) from=0 to=1u
meas tran vref find v(vcm) at=1u
let target = vref + vsupply
meas tran vhigh find v(out) at=13.70u
meas tran vearly find v(out) at=12.60u
meas tran vlow find v(out) at=14.95u
meas tran vtop_pre find v(xdut.top) at=14.95u
meas tran vmax max v(out) from=12.4u to=15u
let v10 = 0.1*vhigh
let v90 = 0.9*vhigh
meas tran t10r when v(out)=v10 rise=last from=12.4u to=13.7u
meas tran t90r when v(out)=v90 rise=last from=12.4u to=13.7u
meas tran t90f when v(out)=v90 fall=last from=13.7u to=15u
meas tran t10f when v(out)=v10 fall=last from=13.7u to=15u
meas tran iavg avg i(vsup) from=12.5u to=15u
meas tran icm avg i(vref) from=12.5u to=15u
let high_ratio = vhigh/target
let rise_ns = (t90r-t10r)*1e9
let fall_ns = (t10f-t90f)*1e9
let droop_mv = (vearly-vhigh)*1e3
let max_gate_channel_v = vmax - 0.4
let ivdd_ua = -iavg*1e6
let ivcm_ua = -icm*1e6
print high_ratio
print rise_ns
print fall_ns
print droop_mv
print max_gate_channel_v
print ivdd_ua
print ivcm_ua
.endc
.end
