modulator from power-up with a -6 dBFS carrier at fs/4

.include blocks/gates.spice
.include blocks/pair_switches.spice
.include blocks/resonator1.spice
.include blocks/resonator2.spice
.include blocks/summer.spice
.include blocks/clock_tree.spice
.include blocks/bias_split.spice
.include blocks/modulator.spice

.param amplitude=0.15
.param fin=100k
.param periods=160
.param skip=32
.param tstop={periods * 2.5u + 1u}
.param tmeasure={skip * 2.5u}

* Supply, references and bias ramp up in 1 us while the clock runs. The supply
* ramp has a corner every 20 ns, which holds the step there, because steps of
* 60 to 90 ns across the ramp ended in a diverged Newton iterate.
vvdd vdd 0 pwl(0 0 20n {vdd*0.02} 40n {vdd*0.04} 60n {vdd*0.06} 80n {vdd*0.08} 100n
+ {vdd*0.10} 120n {vdd*0.12} 140n {vdd*0.14} 160n {vdd*0.16} 180n {vdd*0.18} 200n
+ {vdd*0.20} 220n {vdd*0.22} 240n {vdd*0.24} 260n {vdd*0.26} 280n {vdd*0.28} 300n
+ {vdd*0.30} 320n {vdd*0.32} 340n {vdd*0.34} 360n {vdd*0.36} 380n {vdd*0.38} 400n
+ {vdd*0.40} 420n {vdd*0.42} 440n {vdd*0.44} 460n {vdd*0.46} 480n {vdd*0.48} 500n
+ {vdd*0.50} 520n {vdd*0.52} 540n {vdd*0.54} 560n {vdd*0.56} 580n {vdd*0.58} 600n
+ {vdd*0.60} 620n {vdd*0.62} 640n {vdd*0.64} 660n {vdd*0.66} 680n {vdd*0.68} 700n
+ {vdd*0.70} 720n {vdd*0.72} 740n {vdd*0.74} 760n {vdd*0.76} 780n {vdd*0.78} 800n
+ {vdd*0.80} 820n {vdd*0.82} 840n {vdd*0.84} 860n {vdd*0.86} 880n {vdd*0.88} 900n
+ {vdd*0.90} 920n {vdd*0.92} 940n {vdd*0.94} 960n {vdd*0.96} 980n {vdd*0.98} 1u {vdd})
* Zero sources whose corners hold the step under 1 ns for 52 ns after each
* clock edge, because longer steps across the RC ramps of the clock generator
* and the latches that follow them ended in a diverged Newton iterate.
.include benches/step_grid.spice

vrp vrp_src 0 pwl(0 0 1u {vrefp})
vrn vrn_src 0 pwl(0 0 1u {vrefn})
vcm vcm_src 0 pwl(0 0 1u {vcm})
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
rcm vcm_src vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n
ibias vdd ibias pwl(0 0 1u 2u)

vclk clk_src 0 pulse(0 {vdd} 20n 5n 5n 1.245u 2.5u)
rclk clk_src clk 50

* input through 1 kOhm per side
vinp sinp 0 sin({vcm} {amplitude} {fin} 0 0 0)
vinn sinn 0 sin({vcm} {-amplitude} {fin} 0 0 0)
rinp sinp inp 1k
rinn sinn inn 1k

xdut vdd 0 inp inn vrefp vrefn vcm clk ibias bit modulator
cbit bit 0 10f

.save v(bit) v(vdd) i(vvdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save v(xdut.g_p1) v(xdut.g_p1e) v(xdut.g_p2) v(xdut.g_p2e)
.save v(xdut.g_as) v(xdut.g_bs) v(xdut.g_ax) v(xdut.g_bx)
.save v(inp) v(inn) v(vcm) v(xdut.strobe)
.save v(xdut.xres1.ap1) v(xdut.xres1.ab1) v(xdut.xres1.ap2) v(xdut.xres1.ab2)
.save v(xdut.xres1.bp1) v(xdut.xres1.bb1) v(xdut.xres1.bp2) v(xdut.xres1.bb2)
.save v(xdut.xres1.sp) v(xdut.xres1.sn) v(xdut.xres1.tp) v(xdut.xres1.tn)
.save v(xdut.xres1.gp) v(xdut.xres1.gn)
.save v(xdut.xres2.ap1) v(xdut.xres2.ab1) v(xdut.xres2.ap2) v(xdut.xres2.ab2)
.save v(xdut.xres2.bp1) v(xdut.xres2.bb1) v(xdut.xres2.bp2) v(xdut.xres2.bb2)
.save v(xdut.xres2.sp) v(xdut.xres2.sn) v(xdut.xres2.tp) v(xdut.xres2.tn)
.save v(xdut.xres2.bp) v(xdut.xres2.bn)
.save v(xdut.xsum.bup) v(xdut.xsum.bun) v(xdut.xsum.b1p) v(xdut.xsum.b1n)
.save v(xdut.xsum.b2p) v(xdut.xsum.b2n)
.save v(clk) v(xdut.xres1.bp) v(xdut.xres1.bn)

.csparam tstop={tstop}
.csparam tmeasure={tmeasure}
.csparam measured={periods - skip}
.csparam supply={vdd}
.csparam common={vcm}

.control
tran 2.5u $&tstop
rusage traniter tranpoints trantime > cost.txt

* waveforms for the replay of resonator1, sampled at the gate edges afterwards
set wr_singlescale
set wr_vecnames
let replay_u = v(xdut.xres1.bp) - v(xdut.xres1.bn)
let replay_y1 = v(xdut.y1p) - v(xdut.y1n)
wrdata replay_waves.txt replay_u replay_y1 v(xdut.y2p) v(xdut.y2n) v(bit) v(vdd) v(clk) v(xdut.g_p1e) v(xdut.g_p2e) v(xdut.g_as) v(xdut.g_bs) v(xdut.g_ax) v(xdut.g_bx)
unset wr_singlescale
unset wr_vecnames

let tend = tstop - 1u
meas tran supply_ua avg i(vvdd) from=$&tmeasure to=$&tend
let power_uw = -supply_ua * supply * 1e6
print power_uw

* continuous peaks, reconnection and transfer kicks included
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y2d = v(xdut.y2p) - v(xdut.y2n)
let y1_swing = abs(y1d)
let y2_swing = abs(y2d)
meas tran y1_peak_v max y1_swing from=$&tmeasure to=$&tend
meas tran y2_peak_v max y2_swing from=$&tmeasure to=$&tend

define lower(a, b) (a + b - abs(a - b)) / 2
define higher(a, b) (a + b + abs(a - b)) / 2

* peaks at the sampling instants, the falls of p1e and p2e
let gate_mid = (common + supply) / 2
let y1_sampled_peak_v = 0
let y2_sampled_peak_v = 0
let periods = measured
foreach phase g_p1e g_p2e
  let k = 1
  while k le periods
    let y1_at = 99
    let y2_at = 99
    meas tran y1_at find y1d when v(xdut.$phase)=$&gate_mid fall=$&k from=$&tmeasure > /dev/null
    meas tran y2_at find y2d when v(xdut.$phase)=$&gate_mid fall=$&k from=$&tmeasure > /dev/null
    let y1_sampled_peak_v = higher(y1_sampled_peak_v, abs(y1_at))
    let y2_sampled_peak_v = higher(y2_sampled_peak_v, abs(y2_at))
    let k = k + 1
  end
end
print y1_sampled_peak_v
print y2_sampled_peak_v

* Disturbance of u and y1 at the sampling instant, the fall of p1e, against a
* line through the values 8 ns and 4 ns before it. The curvature of the carrier
* leaves about 2 uV in that line, so the figure shows what the edges and the
* strobe add there.
let ud = v(inp) - v(inn)
let u_disturbance_uv = 0
let y1_disturbance_uv = 0
let strobe_delay_ns = 1000
let supply_mid = supply / 2
let disturbed = 16
if measured lt 16
  let disturbed = measured
end
let k = 1
while k le disturbed
  let t_sample = 0
  meas tran t_sample when v(xdut.g_p1e)=$&gate_mid fall=$&k from=$&tmeasure > /dev/null
  meas tran t_strobe when v(xdut.strobe)=$&supply_mid rise=1 from=$&t_sample > /dev/null
  let strobe_delay_ns = lower(strobe_delay_ns, (t_strobe - t_sample) * 1e9)
  let t_early = t_sample - 8n
  let t_late = t_sample - 4n
  meas tran u_sample find ud at=$&t_sample > /dev/null
  meas tran u_early find ud at=$&t_early > /dev/null
  meas tran u_late find ud at=$&t_late > /dev/null
  meas tran y1_sample find y1d at=$&t_sample > /dev/null
  meas tran y1_early find y1d at=$&t_early > /dev/null
  meas tran y1_late find y1d at=$&t_late > /dev/null
  let u_disturbance_uv = higher(u_disturbance_uv, abs(u_sample - 2 * u_late + u_early) * 1e6)
  let y1_disturbance_uv = higher(y1_disturbance_uv, abs(y1_sample - 2 * y1_late + y1_early) * 1e6)
  let k = k + 1
end
print strobe_delay_ns
print u_disturbance_uv
print y1_disturbance_uv

* Gate-to-channel voltage of every boosted switch, taken against the lowest of
* the nets that its group touches, so each figure is the worst device of a group.
set pair_a = ( xres1.ap1 xres1.ab1 xres1.ap2 xres1.ab2 xres1.sp xres1.sn y1p y1n xres2.ap1 xres2.ab1 xres2.ap2 xres2.ab2 xres2.sp xres2.sn y2p y2n )
set pair_b = ( xres1.bp1 xres1.bb1 xres1.bp2 xres1.bb2 xres1.sp xres1.sn y1p y1n xres2.bp1 xres2.bb1 xres2.bp2 xres2.bb2 xres2.sp xres2.sn y2p y2n )
set top_p1e = ( xres1.tp xres1.tn xres2.tp xres2.tn )
set top_p2e = ( xres1.tp xres1.tn xres1.sp xres1.sn xres2.tp xres2.tn xres2.sp xres2.sn )
set bottom_p1 = ( xres1.gp xres1.gn y2p y2n xres2.bp xres2.bn y1p y1n xsum.bup xsum.bun xsum.b1p xsum.b1n xsum.b2p xsum.b2n )
set bottom_p2 = ( xres1.gp xres1.gn xres2.bp xres2.bn xsum.bup xsum.bun xsum.b1p xsum.b1n xsum.b2p xsum.b2n )

let low_a = v(vcm)
foreach net $pair_a
  let low_a = lower(low_a, v(xdut.$net))
end
let low_b = v(vcm)
foreach net $pair_b
  let low_b = lower(low_b, v(xdut.$net))
end
let low_p1e = v(vcm)
foreach net $top_p1e
  let low_p1e = lower(low_p1e, v(xdut.$net))
end
let low_p2e = v(xdut.xres1.tp)
foreach net $top_p2e
  let low_p2e = lower(low_p2e, v(xdut.$net))
end
let low_p1 = lower(v(inp), v(inn))
foreach net $bottom_p1
  let low_p1 = lower(low_p1, v(xdut.$net))
end
let low_p2 = v(vcm)
foreach net $bottom_p2
  let low_p2 = lower(low_p2, v(xdut.$net))
end

let stress_as = v(xdut.g_as) - low_a
let stress_ax = v(xdut.g_ax) - low_a
let stress_bs = v(xdut.g_bs) - low_b
let stress_bx = v(xdut.g_bx) - low_b
let stress_p1e = v(xdut.g_p1e) - low_p1e
let stress_p2e = v(xdut.g_p2e) - low_p2e
let stress_p1 = v(xdut.g_p1) - low_p1
let stress_p2 = v(xdut.g_p2) - low_p2
meas tran gate_channel_as_v max stress_as from=2u to=$&tend
meas tran gate_channel_ax_v max stress_ax from=2u to=$&tend
meas tran gate_channel_bs_v max stress_bs from=2u to=$&tend
meas tran gate_channel_bx_v max stress_bx from=2u to=$&tend
meas tran gate_channel_p1e_v max stress_p1e from=2u to=$&tend
meas tran gate_channel_p2e_v max stress_p2e from=2u to=$&tend
meas tran gate_channel_p1_v max stress_p1 from=2u to=$&tend
meas tran gate_channel_p2_v max stress_p2 from=2u to=$&tend
let stress_pairs = higher(higher(gate_channel_as_v, gate_channel_ax_v), higher(gate_channel_bs_v, gate_channel_bx_v))
let stress_tops = higher(gate_channel_p1e_v, gate_channel_p2e_v)
let stress_bottoms = higher(gate_channel_p1_v, gate_channel_p2_v)
let max_gate_channel_v = higher(higher(stress_pairs, stress_tops), stress_bottoms)
print max_gate_channel_v

linearize v(bit) v(vdd)
let decision = 2 * (v(bit) gt 0.5 * v(vdd)) - 1
wrdata bits.txt decision
.endc
.end
