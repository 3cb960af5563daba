ota1 loop gain in both phases

vdd vdd 0 {vdd}
vss vss 0 0
* one reference per copy, so that the injections do not meet on a shared vcm
vr2v vr2v 0 {vcm}
rr2v vr2v vcm2v 50
cr2v vcm2v 0 1n
vr2i vr2i 0 {vcm}
rr2i vr2i vcm2i 50
cr2i vcm2i 0 1n
vr1v vr1v 0 {vcm}
rr1v vr1v vcm1v 50
cr1v vcm1v 0 1n
vr1i vr1i 0 {vcm}
rr1i vr1i vcm1i 50
cr1i vcm1i 0 1n
vrcv vrcv 0 {vcm}
rrcv vrcv vcmcv 50
crcv vcmcv 0 1n
vrci vrci 0 {vcm}
rrci vrci vcmci 50
crci vcmci 0 1n
vrdv vrdv 0 {vcm}
rrdv vrdv vcmdv 50
crdv vcmdv 0 1n
vrdi vrdi 0 {vcm}
rrdi vrdi vcmdi 50
crdi vcmdi 0 1n

* integrating phase p2: feedback Cr1, input Cs1 + Cg + parasitic, light output
.subckt net2 op on ip in vcm vss
rfp op fp 1.5k
rfn on fn 1.5k
crp fp in 2.14p
crn fn ip 2.14p
rsp ip sp 1.5k
rsn in sn 1.5k
csp sp vcm 0.97p
csn sn vcm 0.97p
cgp ip vss 5f
cgn in vss 5f
cpp ip vss 0.2p
cpn in vss 0.2p
clp op vss 0.1p
cln on vss 0.1p
esp dp vcm on op 0.5
esn dn vcm op on 0.5
lsp dp ip 1g
lsn dn in 1g
.ends

* reconnection phase p1: feedback Cr1, Cs2 and the summer's C1 on the output
.subckt net1 op on ip in vcm vss
rfp op fp 1.5k
rfn on fn 1.5k
crp fp in 2.14p
crn fn ip 2.14p
cpp ip vss 0.2p
cpn in vss 0.2p
rsp op sp 1.5k
rsn on sn 1.5k
csp sp vcm 0.29p
csn sn vcm 0.29p
rup op up 1.5k
run on un 1.5k
cup up vcm 0.185p
cun un vcm 0.185p
clp op vss 0.1p
cln on vss 0.1p
esp dp vcm on op 0.5
esn dn vcm op on 0.5
lsp dp ip 1g
lsn dn in 1g
.ends

* p2, differential voltage injection
i2v vdd b2v 1u
x2v vdd vss i2vp i2vn a2vp a2vn vcm2v b2v ota1
v2vp o2vp a2vp dc 0 ac 1
v2vn o2vn a2vn dc 0 ac -1
xn2v o2vp o2vn i2vp i2vn vcm2v vss net2

* p2, differential current injection
i2i vdd b2i 1u
x2i vdd vss i2ip i2in a2ip a2in vcm2i b2i ota1
v2iap m2ip a2ip 0
v2ian m2in a2in 0
v2ibp m2ip o2ip 0
v2ibn m2in o2in 0
i2ipj 0 m2ip dc 0 ac 1
i2inj 0 m2in dc 0 ac -1
xn2i o2ip o2in i2ip i2in vcm2i vss net2

* p1, differential voltage injection
i1v vdd b1v 1u
x1v vdd vss i1vp i1vn a1vp a1vn vcm1v b1v ota1
v1vp o1vp a1vp dc 0 ac 1
v1vn o1vn a1vn dc 0 ac -1
xn1v o1vp o1vn i1vp i1vn vcm1v vss net1

* p1, differential current injection
i1i vdd b1i 1u
x1i vdd vss i1ip i1in a1ip a1in vcm1i b1i ota1
v1iap m1ip a1ip 0
v1ian m1in a1in 0
v1ibp m1ip o1ip 0
v1ibn m1in o1in 0
i1ipj 0 m1ip dc 0 ac 1
i1inj 0 m1in dc 0 ac -1
xn1i o1ip o1in i1ip i1in vcm1i vss net1

* common-mode loop in p2, broken at the cell's output resistors, which carry
* every common-mode path back to the first stage (sense pair and feedback
* capacitors), so this is the combined loop
icv vdd bcv 1u
xcv vdd vss icvp icvn ocvp ocvn vcmcv bcv ota1
vcvp ocvp xcv.dp dc 0 ac 1
vcvn ocvn xcv.dn dc 0 ac 1
xncv ocvp ocvn icvp icvn vcmcv vss net2
ici vdd bci 1u
xci vdd vss icip icin ocip ocin vcmci bci ota1
vciap mcip xci.dp 0
vcian mcin xci.dn 0
vcibp mcip ocip 0
vcibn mcin ocin 0
icipj 0 mcip dc 0 ac 1
icinj 0 mcin dc 0 ac 1
xnci ocip ocin icip icin vcmci vss net2

* common-mode loop in p1, where the feedback pair alone sets the summing node
idv vdd bdv 1u
xdv vdd vss idvp idvn odvp odvn vcmdv bdv ota1
vdvp odvp xdv.dp dc 0 ac 1
vdvn odvn xdv.dn dc 0 ac 1
xndv odvp odvn idvp idvn vcmdv vss net1
idi vdd bdi 1u
xdi vdd vss idip idin odip odin vcmdi bdi ota1
vdiap mdip xdi.dp 0
vdian mdin xdi.dn 0
vdibp mdip odip 0
vdibn mdin odin 0
idipj 0 mdip dc 0 ac 1
idinj 0 mdin dc 0 ac 1
xndi odip odin idip idin vcmdi vss net1

* open loop with the p2 load, inputs driven through large capacitors
vrol vrol 0 {vcm}
rrol vrol vcmol 50
crol vcmol 0 1n
iol vdd bol 1u
xol vdd vss iolp ioln aolp aoln vcmol bol ota1
xnol aolp aoln sol1 sol2 vcmol vss net2
vdol dolp vcmol dc 0 ac 0.5
vdoln doln vcmol dc 0 ac -0.5
cdolp dolp iolp 1
cdoln doln ioln 1
rsol1 sol1 iolp 1
rsol2 sol2 ioln 1



.control
op
ac dec 40 10 1g

let tv2 = -(v(a2vp) - v(a2vn))/(v(o2vp) - v(o2vn))
let q2 = (i(v2iap) - i(v2ian))/(i(v2ibp) - i(v2ibn))
let t2 = (tv2*q2 - 1)/(tv2 + q2 + 2)
let tv1 = -(v(a1vp) - v(a1vn))/(v(o1vp) - v(o1vn))
let q1 = (i(v1iap) - i(v1ian))/(i(v1ibp) - i(v1ibn))
let t1 = (tv1*q1 - 1)/(tv1 + q1 + 2)
let tvc = -(v(xcv.dp) + v(xcv.dn))/(v(ocvp) + v(ocvn))
let qc = (i(vciap) + i(vcian))/(i(vcibp) + i(vcibn))
let tc = (tvc*qc - 1)/(tvc + qc + 2)
let tvd = -(v(xdv.dp) + v(xdv.dn))/(v(odvp) + v(odvn))
let qd = (i(vdiap) + i(vdian))/(i(vdibp) + i(vdibn))
let td = (tvd*qd - 1)/(tvd + qd + 2)
let aol = (v(aolp) - v(aoln))/(v(iolp) - v(ioln))

let t2db = db(t2)
let t1db = db(t1)
let tcdb = db(tc)
let aoldb = db(aol)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let tcph = 180/pi*cph(tc)
let tddb = db(td)
let tdph = 180/pi*cph(td)

meas ac dc_gain_db find aoldb at=10
meas ac fc_p2 when t2db=0 fall=1
meas ac ph_p2 find t2ph when t2db=0 fall=1
meas ac fc_p1 when t1db=0 fall=1
meas ac ph_p1 find t1ph when t1db=0 fall=1
meas ac fc_cm when tcdb=0 fall=1
meas ac ph_cm find tcph when tcdb=0 fall=1
meas ac fc_cm_p1 when tddb=0 fall=1
meas ac ph_cm_p1 find tdph when tddb=0 fall=1
meas ac t2_lf find t2db at=1k
meas ac tc_lf find tcdb at=1k
let tclfph = tcph
meas ac tc_lf_ph find tclfph at=1k

* gbw from the p2 crossover and the capacitive feedback factor of that phase
let beta_p2 = 2.14/(2.14 + 0.97 + 0.005 + 0.2)
let gbw_mhz = fc_p2/beta_p2/1e6
let fc_p2_mhz = fc_p2/1e6
let fc_p1_mhz = fc_p1/1e6
let fc_cm_mhz = fc_cm/1e6
let dm_pm_p2_deg = 180 + ph_p2
let dm_pm_p1_deg = 180 + ph_p1
let cm_pm_deg = 180 + ph_cm
let fc_cm_p1_mhz = fc_cm_p1/1e6
let cm_pm_p1_deg = 180 + ph_cm_p1
echo "gbw_mhz = $&gbw_mhz"
echo "fc_p2_mhz = $&fc_p2_mhz"
echo "fc_p1_mhz = $&fc_p1_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "dm_pm_p2_deg = $&dm_pm_p2_deg"
echo "dm_pm_p1_deg = $&dm_pm_p1_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "fc_cm_p1_mhz = $&fc_cm_p1_mhz"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"
.endc
.end
