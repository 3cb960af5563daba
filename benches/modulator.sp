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
.param tstop=401u
.param tmeasure=80u

* supply, references and bias ramp up in 1 us while the clock runs
vvdd vdd 0 pwl(0 0 1u {vdd})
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
.save v(xdut.g_as) v(xdut.g_bs) v(xdut.g_ax) v(xdut.g_bx)

.csparam tstop={tstop}
.csparam tmeasure={tmeasure}
.csparam supply={vdd}

* the run stops off a clock edge and holds its step under 10 ns, because larger
* steps and a breakpoint on tstop stalled ngspice at clock edges
.control
tran 2.5u $&tstop 0 10n
meas tran supply_ua avg i(vvdd) from=$&tmeasure to=400u
let power_uw = -supply_ua * supply * 1e6
print power_uw
let y1_swing = abs(v(xdut.y1p) - v(xdut.y1n))
let y2_swing = abs(v(xdut.y2p) - v(xdut.y2n))
meas tran y1_peak_v max y1_swing from=$&tmeasure to=400u
meas tran y2_peak_v max y2_swing from=$&tmeasure to=400u

* highest boosted gate over the lowest resonator output, a bound on the
* gate-to-channel voltage of every pair switch
let gate_a = (v(xdut.g_as) + v(xdut.g_bs) + abs(v(xdut.g_as) - v(xdut.g_bs))) / 2
let gate_b = (v(xdut.g_ax) + v(xdut.g_bx) + abs(v(xdut.g_ax) - v(xdut.g_bx))) / 2
let gate_top = (gate_a + gate_b + abs(gate_a - gate_b)) / 2
let low_1 = (v(xdut.y1p) + v(xdut.y1n) - abs(v(xdut.y1p) - v(xdut.y1n))) / 2
let low_2 = (v(xdut.y2p) + v(xdut.y2n) - abs(v(xdut.y2p) - v(xdut.y2n))) / 2
let channel_low = (low_1 + low_2 - abs(low_1 - low_2)) / 2
let stress = gate_top - channel_low
meas tran max_gate_channel_v max stress from=$&tmeasure to=400u
rusage time
let time_points = length(time)
print time_points
linearize v(bit) v(vdd)
let decision = 2 * (v(bit) gt 0.5 * v(vdd)) - 1
wrdata bits.txt decision
.endc
.end
