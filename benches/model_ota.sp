ota1 and ota2 dc gain and output swing for the model

vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmr 0 {vcm}
rcm vcmr vcm 50
ccm vcm 0 1n
vtarget target 0 0

* Each ota sits in a differential dc servo that sets its output to the target
* and opens above a few mHz, as in ota1_dc. The loads are capacitors and
* change neither figure, so they are left out.
.subckt servo vdd vss vcm target outp outn inp inn
bsp sdp 0 v = v(vcm) + 0.5*(v(target) - v(outp) + v(outn))
bsn sdn 0 v = v(vcm) - 0.5*(v(target) - v(outp) + v(outn))
lfbp sdp fbp 1g
lfbn sdn fbn 1g
vdp dp vcm dc 0 ac 0.5
vdn dn vcm dc 0 ac -0.5
cdp dp fbp 1
cdn dn fbn 1
rinp fbp inp 1
rinn fbn inn 1
.ends servo

ibias1 vdd ib1 1u
xservo1 vdd vss vcm target out1p out1n in1p in1n servo
xota1 vdd vss in1p in1n out1p out1n vcm ib1 ota1

ibias2 vdd ib2 1u
xservo2 vdd vss vcm target out2p out2n in2p in2n servo
xota2 vdd vss in2p in2n out2p out2n vcm ib2 ota2

.control
op
ac dec 10 0.1 100meg
let gain1 = db((v(out1p) - v(out1n))/(v(in1p) - v(in1n)))
let gain2 = db((v(out2p) - v(out2n))/(v(in2p) - v(in2n)))
meas ac ota1_gain_db find gain1 at=1
meas ac ota2_gain_db find gain2 at=1

* The input that holds each output is a few microvolts near zero, so the
* tolerances are tightened for the sweeps alone. Each sweep starts from the
* balanced point, because a start in saturation needs source stepping.
option reltol=1e-6 vntol=1e-9
set wr_singlescale
set wr_vecnames
dc vtarget 0 1.1 5m
let out1 = v(out1p) - v(out1n)
let in1 = v(in1p) - v(in1n)
let out2 = v(out2p) - v(out2n)
let in2 = v(in2p) - v(in2n)
wrdata ota_rising.txt out1 in1 out2 in2
dc vtarget 0 -1.1 -5m
let out1 = v(out1p) - v(out1n)
let in1 = v(in1p) - v(in1n)
let out2 = v(out2p) - v(out2n)
let in2 = v(in2p) - v(in2n)
wrdata ota_falling.txt out1 in1 out2 in2
.endc
.end
