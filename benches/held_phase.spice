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
rdc1p xres1.xcra_p.1 xres1.ab1 100meg noisy=0
rdc1n xres1.xcra_n.1 xres1.ab2 100meg noisy=0
rdc2p xres2.xcra_p.1 xres2.ab1 100meg noisy=0
rdc2n xres2.xcra_n.1 xres2.ab2 100meg noisy=0

.nodeset v(xres1.sp)={vcm} v(xres1.sn)={vcm} v(y1p)={vcm} v(y1n)={vcm}
.nodeset v(xres2.sp)={vcm} v(xres2.sn)={vcm} v(y2p)={vcm} v(y2n)={vcm}
