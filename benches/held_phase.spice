.param von={vcm+vdd}

vrp vrp_src 0 {vrefp}
vrn vrn_src 0 {vrefn}
vcm vcm_src 0 {vcm}
rrp vrp_src vrefp 50
rrn vrn_src vrefn 50
rcm vcm_src vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n
ibias vdd ibias 2u
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 1k
rinn inn_src inn 1k

* held gates: held=2 is the integrating phase, held=1 the reconnection phase
vp1 p1 0 {held == 1 ? vdd : 0}
vp2 p2 0 {held == 2 ? vdd : 0}
vp2b p2b 0 {held == 2 ? 0 : vdd}
vgp1 g_p1 0 {held == 1 ? von : 0}
vgp1e g_p1e 0 {held == 1 ? von : 0}
vgp2 g_p2 0 {held == 2 ? von : 0}
vgp2e g_p2e 0 {held == 2 ? von : 0}
vgas g_as 0 {von}
vgbs g_bs 0 0
vgax g_ax 0 0
vgbx g_bx 0 0
vbit bit 0 {vdd}
vbitb bitb 0 0

xbias vdd 0 ibias ib1 ib2 bias_split
xres1 vdd 0 inp inn y2p y2n vrefp vrefn vcm ib1 p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y1p y1n resonator1
xres2 vdd 0 y1p y1n vcm ib2 g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx y2p y2n resonator2
xsum vdd 0 inp inn y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b qp qn summer

* dc path of the held summing nodes
* A held summing node sees only capacitors, so 100 Mohm is placed across each
* active Cr (pair a, connected in both held phases). Its pole sits near 700 Hz
* for resonator1, four decades below the crossover, and it makes no noise.
* The drawn resonator1 has no xcra_p, so its resistors take the plates.
rdc1p xres1.ap1 xres1.ab1 100meg noisy=0
rdc1n xres1.ap2 xres1.ab2 100meg noisy=0
rdc2p xres2.xcra_p.1 xres2.ab1 100meg noisy=0
rdc2n xres2.xcra_n.1 xres2.ab2 100meg noisy=0

* The leakage of the drawn resonator1 at its held summing nodes (about 1.5 nA)
* pulled them 120 mV below the output through 100 Mohm alone, and the tail of
* ota1 fell near triode. About 10 Mohm in all holds them within 25 mV.
rdc1pl xres1.ap1 xres1.ab1 11meg noisy=0
rdc1nl xres1.ap2 xres1.ab2 11meg noisy=0

.nodeset v(xres1.sp)={vcm} v(xres1.sn)={vcm} v(y1p)={vcm} v(y1n)={vcm}
.nodeset v(xres2.sp)={vcm} v(xres2.sn)={vcm} v(y2p)={vcm} v(y2n)={vcm}

* ota levels midway between ss_cold and ff_hot
.nodeset v(xres1.xota.tail)=0.2 v(xres1.xota.xp)=0.48 v(xres1.xota.xn)=0.48 v(xres1.xota.qt)=0.2
.nodeset v(xres1.xota.rep)=0.43 v(xres1.xota.vcasc)=0.72 v(xres1.xota.fp)=0.72 v(xres1.xota.fn)=0.72
.nodeset v(xres1.xota.pl)={vdd-0.5} v(xres1.xota.pb)={vdd-0.55} v(xres1.xota.cs)=0.3 v(xres1.xota.nbc)=0.3
.nodeset v(xres1.xota.ocm)={vcm} v(xres1.xota.cmg)={vcm} v(xres1.xota.dp)={vcm} v(xres1.xota.dn)={vcm}
.nodeset v(xres2.xota.tail)=0.2 v(xres2.xota.xp)=0.48 v(xres2.xota.xn)=0.48 v(xres2.xota.qt)=0.2
.nodeset v(xres2.xota.rep)=0.43 v(xres2.xota.vcasc)=0.72 v(xres2.xota.fp)=0.72 v(xres2.xota.fn)=0.72
.nodeset v(xres2.xota.pl)={vdd-0.5} v(xres2.xota.pb)={vdd-0.55} v(xres2.xota.cs)=0.3 v(xres2.xota.nbc)=0.3
.nodeset v(xres2.xota.ocm)={vcm} v(xres2.xota.cmg)={vcm} v(xres2.xota.dp)={vcm} v(xres2.xota.dn)={vcm}

* bootstrap switches of resonator1, whose top plate floats when held on
.nodeset v(xres1.xbsp.top)={held == 1 ? vcm + vdd : vdd} v(xres1.xbsp.gate)={held == 1 ? vcm + vdd : 0}
.nodeset v(xres1.xbsp.bot)={held == 1 ? vcm : 0} v(xres1.xbsp.ctl)={held == 1 ? vcm : vdd}
.nodeset v(xres1.xbsn.top)={held == 1 ? vcm + vdd : vdd} v(xres1.xbsn.gate)={held == 1 ? vcm + vdd : 0}
.nodeset v(xres1.xbsn.bot)={held == 1 ? vcm : 0} v(xres1.xbsn.ctl)={held == 1 ? vcm : vdd}

* nodes left floating by the held switches: pair b and the summer's top plates
.nodeset v(xres1.bp1)={vcm} v(xres1.bb1)={vcm} v(xres1.bp2)={vcm} v(xres1.bb2)={vcm}
.nodeset v(xres2.bp1)={vcm} v(xres2.bb1)={vcm} v(xres2.bp2)={vcm} v(xres2.bb2)={vcm}
.nodeset v(qp)={vrefp} v(qn)={vrefp}

* no gmin stepping
* Gmin stepping fails at ss_cold with the p2 switches held, with either solver.
* Source stepping alone reaches the point that it reached after that failure.
.option gminsteps=0
