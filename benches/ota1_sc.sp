ota1 and ota2 common mode with no dc path at the summing nodes

.param cr1=2.24p cs1=1.17p cr2=0.49p cs2=0.39p
.param vin1={(cr1*vdd + cs1*vcm)/(cr1 + cs1)}
.param vin2={(cr2*vdd + cs2*vcm)/(cr2 + cs2)}

* integrating-phase network, cs includes the summing-node parasitic
.subckt scnet op on ip in vcm cr=1p cs=1p cl=0.1p
rfp op fp 1.5k
rfn on fn 1.5k
crp fp in {cr}
crn fn ip {cr}
rsp ip sp 1.5k
rsn in sn 1.5k
csp sp vcm {cs}
csn sn vcm {cs}
clp op 0 {cl}
cln on 0 {cl}
.ends

* power-up: supply, vcm and bias ramped from zero in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vc1 vc1 0 pwl(0 0 1u {vcm})
rc1 vc1 vcm1 50
cc1 vcm1 0 1n
ib1 vdd b1 pwl(0 0 1u 1u)
x1 vdd vss i1p i1n o1p o1n vcm1 b1 ota1
xn1 o1p o1n i1p i1n vcm1 scnet cr={cr1} cs={cs1} cl=0.1p
vc2 vc2 0 pwl(0 0 1u {vcm})
rc2 vc2 vcm2 50
cc2 vcm2 0 1n
ib2 vdd b2 pwl(0 0 1u 1u)
x2 vdd vss i2p i2n o2p o2n vcm2 b2 ota2
xn2 o2p o2n i2p i2n vcm2 scnet cr={cr2} cs={cs2} cl=0.05p

* latch test: supplies up, outputs held at vdd with the charge that the
* summing nodes keep from power-up, then released at t = 0
vddl vddl 0 {vdd}
vl1 vl1 0 {vcm}
rl1 vl1 vcml1 50
cl1 vcml1 0 1n
il1 vddl bl1 1u
xl1 vddl vss il1p il1n ol1p ol1n vcml1 bl1 ota1
xnl1 ol1p ol1n il1p il1n vcml1 scnet cr={cr1} cs={cs1} cl=0.1p
vl2 vl2 0 {vcm}
rl2 vl2 vcml2 50
cl2 vcml2 0 1n
il2 vddl bl2 1u
xl2 vddl vss il2p il2n ol2p ol2n vcml2 bl2 ota2
xnl2 ol2p ol2n il2p il2n vcml2 scnet cr={cr2} cs={cs2} cl=0.05p

* the summing nodes float, so their start is given
.ic v(i1p)=0 v(i1n)=0 v(i2p)=0 v(i2n)=0
.ic v(ol1p)={vdd} v(ol1n)={vdd} v(il1p)={vin1} v(il1n)={vin1}
.ic v(ol2p)={vdd} v(ol2n)={vdd} v(il2p)={vin2} v(il2n)={vin2}

.control
tran 5n 30u 0 20n

let cm1 = 1000*((v(o1p) + v(o1n))/2 - v(vcm1))
let cm2 = 1000*((v(o2p) + v(o2n))/2 - v(vcm2))
let cml1 = 1000*((v(ol1p) + v(ol1n))/2 - v(vcml1))
let cml2 = 1000*((v(ol2p) + v(ol2n))/2 - v(vcml2))
let dev1 = abs(cm1)
let dev2 = abs(cm2)
let devl1 = abs(cml1)
let devl2 = abs(cml2)
let in1 = 1000*(v(i1p) + v(i1n))/2
let in2 = 1000*(v(i2p) + v(i2n))/2
meas tran ota1_out_cm_mv find cm1 at=30u
meas tran ota1_cm_dev_mv max dev1 from=10u to=30u
meas tran ota1_cm_dev_5us_mv max dev1 from=5u to=30u
meas tran ota1_in_cm_mv find in1 at=30u
meas tran ota1_latch_out_cm_mv find cml1 at=30u
meas tran ota1_latch_cm_dev_mv max devl1 from=10u to=30u
meas tran ota2_out_cm_mv find cm2 at=30u
meas tran ota2_cm_dev_mv max dev2 from=10u to=30u
meas tran ota2_cm_dev_5us_mv max dev2 from=5u to=30u
meas tran ota2_in_cm_mv find in2 at=30u
meas tran ota2_latch_out_cm_mv find cml2 at=30u
meas tran ota2_latch_cm_dev_mv max devl2 from=10u to=30u
.endc
.end
