resonator1 output step of the same packet into pair a and pair b

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/clock_tree.spice
.include blocks/bias_split.spice
vvdd vdd 0 pwl(0 0 1u {vdd})
.include benches/resonator_env.spice

* zero sources whose corners hold the step under 1 ns after each clock edge,
* as in the modulator testbench
.include benches/step_grid.spice

* the resonators with their real loads, the loop opened after the comparator
xres1 vdd 0 inp inn cgp cgn vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator

* far plates of Cg on vcm, so that y2 adds nothing to the packets
rholdp vcm cgp 100
rholdn vcm cgn 100

* Five equal packets of k1 (u + 0.6 V) = 300 mV, in periods 2 to 6, alternate
* between the pairs and leave each output between -300 and +300 mV.
.param step_input=0.09
vinp inp_src 0 pwl(0 0 1u {vcm + step_input / 2})
vinn inn_src 0 pwl(0 0 1u {vcm - step_input / 2})
rinp inp_src inp 1k
rinn inn_src inn 1k
vbit bit_src 0 0
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 5.1u 0 5.101u {vdd} 17.55u {vdd} 17.551u 0)
rbitb bitb_src bitb 1k

.save v(y1p) v(y1n) v(g_as) v(g_bs) v(g_ax) v(g_bx)

.control
tran 10n 17.5u
let y1 = v(y1p) - v(y1n)
let select = v(g_as) + v(g_ax) - v(g_bs) - v(g_bx)

* output step of each p2, from the end of p1 to the end of p2, and the pair
* that took it
let step = vector(5)
let pair_a = vector(5)
let sequence_errors = 0
let k = 0
while k lt 5
  let t_before = (k + 2)*2.5u + 1.265u
  let t_after = (k + 2)*2.5u + 2.45u
  let t_select = (k + 2)*2.5u + 2.0u
  meas tran y_before find y1 at=$&t_before
  meas tran y_after find y1 at=$&t_after
  meas tran s find select at=$&t_select
  let step[k] = y_after - y_before
  let pair_a[k] = s gt 0
  if abs(s) lt 1
    let sequence_errors = sequence_errors + 1
  end
  let k = k + 1
end

* The pair that takes packets 1, 3 and 5 is weighted 1/4, 1/2, 1/4 and the
* other 1/2, 1/2. Both are then centred on the third packet and start half
* their steps from 0 and half from -300 mV, so a linear drift and a
* level-dependent step cancel.
if pair_a[0] eq pair_a[1] or pair_a[1] eq pair_a[2] or pair_a[2] eq pair_a[3] or pair_a[3] eq pair_a[4]
  let sequence_errors = sequence_errors + 1
end
let odd = 0.25*step[0] + 0.5*step[2] + 0.25*step[4]
let even = 0.5*step[1] + 0.5*step[3]
if pair_a[0]
  let step_a = odd
  let step_b = even
else
  let step_a = even
  let step_b = odd
end
let pair_mismatch_pct = 200*(step_a - step_b)/(step_a + step_b)
let step_a_mv = 1000*step_a
let step_b_mv = 1000*step_b
echo "sequence_errors = $&sequence_errors"
echo "step_a_mv = $&step_a_mv"
echo "step_b_mv = $&step_b_mv"
if sequence_errors eq 0
  echo "pair_mismatch_pct = $&pair_mismatch_pct"
end
.endc
.end
