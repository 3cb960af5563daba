strongarm comparator with set-reset latch

vsup vdd 0 {vdd}

vstb stb_src 0 pulse(0 {vdd} 1.245u 5n 5n 1.245u 2.5u)
rstb stb_src strobe 50

* summer top plates, about 0.38 pF each, fed at high impedance around vrefp
vsp sp 0 pwl(0.000u 0.900250 2.600u 0.900250 2.605u 0.899750 5.100u 0.899750 5.105u 1.050000 7.600u 1.050000 7.605u 0.899750 10.100u 0.899750 10.105u 0.900250 12.600u 0.900250 12.605u 0.750000 15.100u 0.750000 15.105u 0.900250 17.600u 0.900250 17.605u 0.899750)
vsn sn 0 pwl(0.000u 0.899750 2.600u 0.899750 2.605u 0.900250 5.100u 0.900250 5.105u 0.750000 7.600u 0.750000 7.605u 0.900250 10.100u 0.900250 10.105u 0.899750 12.600u 0.899750 12.605u 1.050000 15.100u 1.050000 15.105u 0.899750 17.600u 0.899750 17.605u 0.900250)
rsp sp inp 100k
rsn sn inn 100k
ctp inp 0 0.38p
ctn inn 0 0.38p

xdut vdd 0 inp inn strobe bit bitb comparator
cbit bit 0 20f
cbitb bitb 0 20f

.control
tran 0.05n 20u
meas tran vsupply avg v(vdd) from=0 to=1u
let half = 0.5*vsupply
let errors = 0
let delay = vector(8)
meas tran ts0 when v(strobe)=half rise=1 from=1.200u to=1.300u
meas tran vb0 find v(bit) at=1.270u
meas tran vbb0 find v(bitb) at=1.270u
if vb0 lt half or vbb0 gt half
  let errors = errors + 1
end
meas tran ts1 when v(strobe)=half rise=1 from=3.700u to=3.800u
meas tran tb1 when v(bit)=half cross=1 from=3.700u to=3.900u
let delay[1] = tb1 - ts1
meas tran vb1 find v(bit) at=3.770u
meas tran vbb1 find v(bitb) at=3.770u
if vb1 gt half or vbb1 lt half
  let errors = errors + 1
end
meas tran ts2 when v(strobe)=half rise=1 from=6.200u to=6.300u
meas tran tb2 when v(bit)=half cross=1 from=6.200u to=6.400u
let delay[2] = tb2 - ts2
meas tran vb2 find v(bit) at=6.270u
meas tran vbb2 find v(bitb) at=6.270u
if vb2 lt half or vbb2 gt half
  let errors = errors + 1
end
meas tran ts3 when v(strobe)=half rise=1 from=8.700u to=8.800u
meas tran tb3 when v(bit)=half cross=1 from=8.700u to=8.900u
let delay[3] = tb3 - ts3
meas tran vb3 find v(bit) at=8.770u
meas tran vbb3 find v(bitb) at=8.770u
if vb3 gt half or vbb3 lt half
  let errors = errors + 1
end
meas tran ts4 when v(strobe)=half rise=1 from=11.200u to=11.300u
meas tran tb4 when v(bit)=half cross=1 from=11.200u to=11.400u
let delay[4] = tb4 - ts4
meas tran vb4 find v(bit) at=11.270u
meas tran vbb4 find v(bitb) at=11.270u
if vb4 lt half or vbb4 gt half
  let errors = errors + 1
end
meas tran ts5 when v(strobe)=half rise=1 from=13.700u to=13.800u
meas tran tb5 when v(bit)=half cross=1 from=13.700u to=13.900u
let delay[5] = tb5 - ts5
meas tran vb5 find v(bit) at=13.770u
meas tran vbb5 find v(bitb) at=13.770u
if vb5 gt half or vbb5 lt half
  let errors = errors + 1
end
meas tran ts6 when v(strobe)=half rise=1 from=16.200u to=16.300u
meas tran tb6 when v(bit)=half cross=1 from=16.200u to=16.400u
let delay[6] = tb6 - ts6
meas tran vb6 find v(bit) at=16.270u
meas tran vbb6 find v(bitb) at=16.270u
if vb6 lt half or vbb6 gt half
  let errors = errors + 1
end
meas tran ts7 when v(strobe)=half rise=1 from=18.700u to=18.800u
meas tran tb7 when v(bit)=half cross=1 from=18.700u to=18.900u
let delay[7] = tb7 - ts7
meas tran vb7 find v(bit) at=18.770u
meas tran vbb7 find v(bitb) at=18.770u
if vb7 gt half or vbb7 lt half
  let errors = errors + 1
end
* the first decision has no known previous state, so only its level is checked
let small = vector(5)
let small[0] = delay[1]
let small[1] = delay[3]
let small[2] = delay[4]
let small[3] = delay[6]
let small[4] = delay[7]
let delay_small_ns = 1e9*vecmax(small)
let delay_large_ns = 1e9*delay[2]

* disturbance of the inputs around strobe edges in two small-signal periods
let kdiff = v(inp) - v(inn) - v(sp) + v(sn)
let kcm = 0.5*(v(inp) + v(inn) - v(sp) - v(sn))
meas tran kd1 max kdiff from=3.7u to=5.08u
meas tran kd2 min kdiff from=3.7u to=5.08u
meas tran kc1 max kcm from=3.7u to=5.08u
meas tran kc2 min kcm from=3.7u to=5.08u
let kickback_diff_mv = 1e3*max(abs(kd1), abs(kd2))
let kickback_cm_mv = 1e3*max(abs(kc1), abs(kc2))

meas tran iavg avg i(vsup) from=2.5u to=20u
let supply_ua = -1e6*iavg

let decisions = 8
print decisions
print errors
print delay_small_ns
print delay_large_ns
print kickback_diff_mv
print kickback_cm_mv
print supply_ua
.endc
.end
