clock generator phases, strobe and pair selects

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

xdut vdd 0 clk p1 p1e p2 p2e p2b as bs ax bx strobe clock_gen

* about 30 fF of gates and wire on every output
cl1 p1 0 30f
cl2 p1e 0 30f
cl3 p2 0 30f
cl4 p2e 0 30f
cl5 p2b 0 30f
cl6 as 0 30f
cl7 bs 0 30f
cl8 ax 0 30f
cl9 bx 0 30f
cl10 strobe 0 30f

.control
tran 0.1n 10u
meas tran vsupply avg v(vdd) from=0 to=1u
let lo = 0.1*vsupply
let mid = 0.5*vsupply
let hi = 0.9*vsupply

* boundary gap at the start of the third period, mid gap at its middle
meas tran tp2f when v(p2)=lo fall=1 from=5u
meas tran tp1r when v(p1)=lo rise=1 from=5u
meas tran tp1f when v(p1)=lo fall=1 from=5u
meas tran tp2r when v(p2)=lo rise=1 from=5u
let boundary_gap_ns = 1e9*(tp1r - tp2f)
let mid_gap_ns = 1e9*(tp2r - tp1f)

meas tran tp1ef when v(p1e)=mid fall=1 from=5u
meas tran tp1f5 when v(p1)=mid fall=1 from=5u
meas tran tp2ef when v(p2e)=mid fall=1 from=5u
meas tran tp2f5 when v(p2)=mid fall=1 from=5u
meas tran tp2r5 when v(p2)=mid rise=1 from=5u
meas tran tstr when v(strobe)=mid rise=1 from=5.5u
let p1e_lead_ns = 1e9*(tp1f5 - tp1ef)
let p2e_lead_ns = 1e9*(tp2f5 - tp2ef)
let strobe_delay_ns = 1e9*(tstr - tp1ef)
let strobe_to_p2_ns = 1e9*(tp2r5 - tstr)

* the selects seen together: their sum is one logic level outside the boundary window
let selsum = v(as) + v(bs) + v(ax) + v(bx)
meas tran tsf90 when selsum=hi fall=1 from=5u
meas tran tsf10 when selsum=lo fall=1 from=5u
meas tran tsr10 when selsum=lo rise=1 from=5u
meas tran tsr90 when selsum=hi rise=1 from=5u
meas tran selmax max selsum from=2.5u to=10u
meas tran selmid min selsum from=5.2u to=7.4u
let select_gap_ns = 1e9*(tsr10 - tsf10)
let select_after_p2_ns = 1e9*(tsf90 - tp2f)
let select_before_p1_ns = 1e9*(tp1r - tsr90)
let select_sum_max = selmax/vsupply
let select_sum_min = selmid/vsupply

meas tran iavg avg i(vsup) from=5u to=7.5u
let supply_ua = -1e6*iavg

print boundary_gap_ns
print mid_gap_ns
print p1e_lead_ns
print p2e_lead_ns
print strobe_delay_ns
print strobe_to_p2_ns
print select_gap_ns
print select_after_p2_ns
print select_before_p1_ns
print select_sum_max
print select_sum_min
print supply_ua

* node transitions of every gate output in one period
let points = length(time)
let last = points - 1
let before = points - 2
let in_period = (time[1,$&last] ge 5u) * (time[1,$&last] lt 7.5u)
let gate_transitions = 0
foreach node p1 p1e p2 p2e p2b strobe as bs ax bx xdut.s xdut.n1 xdut.a2 xdut.x2 xdut.n2 xdut.window xdut.m0 xdut.m0b xdut.m1 xdut.m1b xdut.q0 xdut.q0b xdut.q1 xdut.q1b
  let level = v($node) gt mid
  let change = abs(level[1,$&last] - level[0,$&before]) * in_period
  let gate_transitions = gate_transitions + mean(change) * length(change)
end
print gate_transitions
.endc
.end
