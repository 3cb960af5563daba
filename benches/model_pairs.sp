one packet in each pair of both resonators, left ringing with y2 held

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
* a zero source whose corners hold the step at 1 ns through the power-up
* ramp, where the step control alone can collapse
vramp_grid ramp_grid 0 pulse(0 0 0 1n 1n 1n 4n 300)

* resonator1 with its far Cg plates on vcm, resonator2 fed from the testbench
xres1 vdd 0 inp inn cgp cgn vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 x1p x1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer
xcomp vdd 0 qp qn strobe bit_load bitb_load comparator
rholdp vcm cgp 100
rholdn vcm cgn 100

* resonator2's sampling input as the load of y1, its summing nodes taken as
* ideal at vcm
xcs2_p tp2 bp2 cap_cmim w=8u l=8u m=3
xcs2_n tn2 bn2 cap_cmim w=8u l=8u m=3
xmb1p bp2 g_p1 y1p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n bn2 g_p1 y1n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2p bp2 g_p2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n bn2 g_p2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1p tp2 g_p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1n tn2 g_p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2p tp2 g_p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2n tn2 g_p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Packets in periods first and first + 1, one into each pair. The dac is
* driven with bit high throughout and u held at vrefp - vrefn, so that a
* period adds no charge. With the dac open instead, the floating bottom plates
* of Cs1 added a step of about 1.4 mV to every use at tt, which the modulator
* never sees. u at 0 through the p1 of the packet periods adds k1 (u - 0.6 V),
* and x1 at 0.2 V through p1 adds 0.12 V to resonator2.
.param first=3
.param periods=11
.param packet=0.2
.param start={first * 2.5u}
.param idle={(vrefp - vrefn) / 2}
vinp inp_src 0 pwl(0 0 1u {vcm + idle} {start + 0.02u} {vcm + idle} {start + 0.022u} {vcm}
+ {start + 3.8u} {vcm} {start + 3.802u} {vcm + idle})
vinn inn_src 0 pwl(0 0 1u {vcm - idle} {start + 0.02u} {vcm - idle} {start + 0.022u} {vcm}
+ {start + 3.8u} {vcm} {start + 3.802u} {vcm - idle})
rinp inp_src inp 1k
rinn inn_src inn 1k
vbit bit_src 0 pwl(0 0 1u {vdd})
rbit bit_src bit 1k
vbitb bitb_src 0 0
rbitb bitb_src bitb 1k
vxp x1p_src 0 pwl(0 0 1u {vcm} {start + 0.02u} {vcm} {start + 0.022u} {vcm + packet / 2}
+ {start + 3.8u} {vcm + packet / 2} {start + 3.802u} {vcm})
vxn x1n_src 0 pwl(0 0 1u {vcm} {start + 0.02u} {vcm} {start + 0.022u} {vcm - packet / 2}
+ {start + 3.8u} {vcm - packet / 2} {start + 3.802u} {vcm})
rxp x1p_src x1p 1k
rxn x1n_src x1n 1k

.save v(clk) v(y1p) v(y1n) v(y2p) v(y2n) v(g_p1e) v(g_p2e) v(g_as) v(g_bs) v(g_ax) v(g_bx)
.csparam tstop={periods * 2.5u + 0.1u}

.control
tran 10n $&tstop
set wr_singlescale
set wr_vecnames
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata pairs.txt y1 y2 v(g_p1e) v(g_p2e) v(g_as) v(g_bs) v(g_ax) v(g_bx) v(clk)
.endc
.end
