comparator input offset at the summer common mode

vsup vdd 0 {vdd}

* The strobe edges are those of the clock generator at tt (10 to 90 % in
* 528 ps rising, 310 ps falling, in the resonator testbenches), not the 5 ns of
* the comparator testbench, because the offset depends on the edge. With 5 ns
* edges it came out about two thirds as large.
vstb stb_src 0 pulse(0 {vdd} 1.27u 0.66n 0.39n 1.25u 2.5u)
rstb stb_src strobe 50

* differential input of each period, stepped 0.1 us after the strobe falls
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0
vsp sp 0 pwl(0 {vrefp + d0/2} 2.6u {vrefp + d0/2} 2.605u {vrefp + d1/2}
+ 5.1u {vrefp + d1/2} 5.105u {vrefp + d2/2} 7.6u {vrefp + d2/2} 7.605u {vrefp + d3/2}
+ 10.1u {vrefp + d3/2} 10.105u {vrefp + d4/2} 12.6u {vrefp + d4/2} 12.605u {vrefp + d5/2}
+ 15.1u {vrefp + d5/2} 15.105u {vrefp + d6/2} 17.6u {vrefp + d6/2} 17.605u {vrefp + d7/2})
vsn sn 0 pwl(0 {vrefp - d0/2} 2.6u {vrefp - d0/2} 2.605u {vrefp - d1/2}
+ 5.1u {vrefp - d1/2} 5.105u {vrefp - d2/2} 7.6u {vrefp - d2/2} 7.605u {vrefp - d3/2}
+ 10.1u {vrefp - d3/2} 10.105u {vrefp - d4/2} 12.6u {vrefp - d4/2} 12.605u {vrefp - d5/2}
+ 15.1u {vrefp - d5/2} 15.105u {vrefp - d6/2} 17.6u {vrefp - d6/2} 17.605u {vrefp - d7/2})

* summer top plates, about 0.38 pF each, fed at high impedance around vrefp
rsp sp inp 100k
rsn sn inn 100k
ctp inp 0 0.38p
ctn inn 0 0.38p

xdut vdd 0 inp inn strobe bit bitb comparator
cbit bit 0 20f
cbitb bitb 0 20f

.save v(bit) v(strobe)

.control
* Both thresholds are found by binary search, four periods a run. The rising
* threshold follows a low decision and the falling one a high decision, as on
* the two sides of a slow ramp, so their mean cancels any hysteresis. Each
* decision is read 0.48 us after the strobe, long after a slow regeneration.
* Every reset restores the header's reltol, so 1e-6 is set again after it. At
* 1e-4 the thresholds moved by up to 0.2 mV.
let large = 0.05
let steps = 13
let rising_low = -large
let rising_high = large
let falling_low = -large
let falling_high = large
let search_errors = 0

let k = 0
while k lt steps
  let rising = (rising_low + rising_high)/2
  let falling = (falling_low + falling_high)/2
  let negative = -large
  alterparam d0 = $&negative
  alterparam d1 = $&rising
  alterparam d2 = $&large
  alterparam d3 = $&falling
  reset
  option reltol=1e-6
  tran 10n 9.3u
  meas tran half avg v(strobe) from=1.3u to=2.4u
  let half = 0.5*half
  meas tran bit0 find v(bit) at=1.745u
  meas tran bit1 find v(bit) at=4.245u
  meas tran bit2 find v(bit) at=6.745u
  meas tran bit3 find v(bit) at=9.245u
  if bit0 gt half or bit2 lt half
    let search_errors = search_errors + 1
  end
  if bit1 gt half
    let rising_high = rising
  else
    let rising_low = rising
  end
  if bit3 gt half
    let falling_high = falling
  else
    let falling_low = falling
  end
  destroy all
  let k = k + 1
end

* check run: each threshold less and plus 50 uV, after the same decisions
let rising = (rising_low + rising_high)/2
let falling = (falling_low + falling_high)/2
let margin = 50e-6
let negative = -large
let test1 = rising - margin
let test3 = rising + margin
let test5 = falling + margin
let test7 = falling - margin
alterparam d0 = $&negative
alterparam d1 = $&test1
alterparam d2 = $&negative
alterparam d3 = $&test3
alterparam d4 = $&large
alterparam d5 = $&test5
alterparam d6 = $&large
alterparam d7 = $&test7
reset
option reltol=1e-6
tran 10n 19.3u
meas tran half avg v(strobe) from=1.3u to=2.4u
let half = 0.5*half
meas tran bit1 find v(bit) at=4.245u
meas tran bit3 find v(bit) at=9.245u
meas tran bit5 find v(bit) at=14.245u
meas tran bit7 find v(bit) at=19.245u
if bit1 gt half or bit3 lt half or bit5 lt half or bit7 gt half
  let search_errors = search_errors + 1
end

let comparator_offset_mv = 500*(rising + falling)
let comparator_hysteresis_mv = 1000*(rising - falling)
let resolution_uv = 1e6*(rising_high - rising_low)
echo "search_errors = $&search_errors"
echo "resolution_uv = $&resolution_uv"
echo "comparator_hysteresis_mv = $&comparator_hysteresis_mv"
if search_errors eq 0
  echo "comparator_offset_mv = $&comparator_offset_mv"
end
.endc
.end
