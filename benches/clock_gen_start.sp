pair select sequence from each start state of the counter

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)

* one generator for each start state, (q1 q0) = 00 as, 01 bs, 11 ax, 10 bx
rclk0 clk_src clk0 50
rclk1 clk_src clk1 50
rclk2 clk_src clk2 50
rclk3 clk_src clk3 50
x0 vdd 0 clk0 p10 p1e0 p20 p2e0 p2b0 as0 bs0 ax0 bx0 strobe0 clock_gen
x1 vdd 0 clk1 p11 p1e1 p21 p2e1 p2b1 as1 bs1 ax1 bx1 strobe1 clock_gen
x2 vdd 0 clk2 p12 p1e2 p22 p2e2 p2b2 as2 bs2 ax2 bx2 strobe2 clock_gen
x3 vdd 0 clk3 p13 p1e3 p23 p2e3 p2b3 as3 bs3 ax3 bx3 strobe3 clock_gen
.ic v(x0.q1)=0 v(x0.q0)=0
.ic v(x1.q1)=0 v(x1.q0)={vdd}
.ic v(x2.q1)={vdd} v(x2.q0)={vdd}
.ic v(x3.q1)={vdd} v(x3.q0)=0

* 30 fF on every select and phase
cas0 as0 0 30f
cbs0 bs0 0 30f
cax0 ax0 0 30f
cbx0 bx0 0 30f
cas1 as1 0 30f
cbs1 bs1 0 30f
cax1 ax1 0 30f
cbx1 bx1 0 30f
cas2 as2 0 30f
cbs2 bs2 0 30f
cax2 ax2 0 30f
cbx2 bx2 0 30f
cas3 as3 0 30f
cbs3 bs3 0 30f
cax3 ax3 0 30f
cbx3 bx3 0 30f
cp10 p10 0 30f
cp20 p20 0 30f
cp11 p11 0 30f
cp21 p21 0 30f
cp12 p12 0 30f
cp22 p22 0 30f
cp13 p13 0 30f
cp23 p23 0 30f

.control
tran 0.2n 17.5u
meas tran vsupply avg v(vdd) from=0 to=1u
let lo = 0.1*vsupply
let mid = 0.5*vsupply
let hi = 0.9*vsupply
let periods = 7
let sequence_errors = 0
let checked_periods = 0
let start_states = 0
let start = vector(4)
let start[1] = 1
let start[2] = 2
let start[3] = 3

foreach d 0 1 2 3
  let selsum = v(as$d) + v(bs$d) + v(ax$d) + v(bx$d)
  let previous = start[$d]
  let start_states = start_states + 1
  let k = 0
  while k lt periods
    let bad = 0
    let t0 = k*2.5u
    let t1 = t0 + 0.3u
    let t2 = t0 + 2.5u
    let tp1 = t0 + 0.6u
    let tp2 = t0 + 1.9u

*   boundary gap: the select is still fully on when p2 is off, all selects drop, the new one is on before p1
    let tp2f = -1
    let tp1r = -1
    meas tran tp2f when v(p2$d)=$&lo fall=1 from=$&t0 to=$&t1
    meas tran tp1r when v(p1$d)=$&lo rise=1 from=$&t0 to=$&t1
    if tp2f lt 0 or tp1r lt 0 or tp1r lt tp2f
      let bad = 1
    else
      meas tran s_at_p2f find selsum at=$&tp2f
      meas tran s_at_p1r find selsum at=$&tp1r
      meas tran s_gap min selsum from=$&tp2f to=$&tp1r
      if s_at_p2f lt hi or s_at_p1r lt hi or s_gap gt lo
        let bad = 1
      end
    end

*   exactly one select, fully on from p1 to the end of p2, the same in p1 and p2
    meas tran s_max max selsum from=$&tp1r to=$&t2
    meas tran s_min min selsum from=$&tp1r to=$&t2
    if s_max gt 1.5*vsupply or s_min lt hi
      let bad = 1
    end
    meas tran a1 find v(as$d) at=$&tp1
    meas tran b1 find v(bs$d) at=$&tp1
    meas tran c1 find v(ax$d) at=$&tp1
    meas tran e1 find v(bx$d) at=$&tp1
    meas tran a2 find v(as$d) at=$&tp2
    meas tran b2 find v(bs$d) at=$&tp2
    meas tran c2 find v(ax$d) at=$&tp2
    meas tran e2 find v(bx$d) at=$&tp2
    let count1 = (a1 gt mid) + (b1 gt mid) + (c1 gt mid) + (e1 gt mid)
    let count2 = (a2 gt mid) + (b2 gt mid) + (c2 gt mid) + (e2 gt mid)
    let active1 = (b1 gt mid) + 2*(c1 gt mid) + 3*(e1 gt mid)
    let active2 = (b2 gt mid) + 2*(c2 gt mid) + 3*(e2 gt mid)
    if count1 ne 1 or count2 ne 1 or active1 ne active2
      let bad = 1
    end

*   cyclic order as, bs, ax, bx
    let successor = previous + 1
    if successor gt 3
      let successor = 0
    end
    if active1 ne successor
      let bad = 1
    end
    let previous = active1

    let sequence_errors = sequence_errors + bad
    let checked_periods = checked_periods + 1
    let k = k + 1
  end
end

print sequence_errors
if sequence_errors gt 0
  echo "Error: the pair selects left their sequence"
end
print start_states
print checked_periods
.endc
.end
