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
.csparam supply={vdd}
.csparam boosted={vcm + vdd}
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

* Every nodeset takes its level from a parameter, so that a bench can set
* them to a solved held point and every later analysis starts on that point.
.param level_res1_sp={vcm} level_res1_sn={vcm} level_y1p={vcm} level_y1n={vcm}
.param level_res2_sp={vcm} level_res2_sn={vcm} level_y2p={vcm} level_y2n={vcm}
.nodeset v(xres1.sp)={level_res1_sp} v(xres1.sn)={level_res1_sn} v(y1p)={level_y1p} v(y1n)={level_y1n}
.nodeset v(xres2.sp)={level_res2_sp} v(xres2.sn)={level_res2_sn} v(y2p)={level_y2p} v(y2n)={level_y2n}

* ota levels midway between ss_cold and ff_hot
.param level_res1_ota_tail=0.2 level_res1_ota_xp=0.48 level_res1_ota_xn=0.48 level_res1_ota_qt=0.2
.param level_res1_ota_rep=0.43 level_res1_ota_vcasc=0.72 level_res1_ota_fp=0.72 level_res1_ota_fn=0.72
.param level_res1_ota_pl={vdd-0.5} level_res1_ota_pb={vdd-0.55} level_res1_ota_cs=0.3 level_res1_ota_nbc=0.3
.param level_res1_ota_ocm={vcm} level_res1_ota_cmg={vcm} level_res1_ota_dp={vcm} level_res1_ota_dn={vcm}
.param level_res2_ota_tail=0.2 level_res2_ota_xp=0.48 level_res2_ota_xn=0.48 level_res2_ota_qt=0.2
.param level_res2_ota_rep=0.43 level_res2_ota_vcasc=0.72 level_res2_ota_fp=0.72 level_res2_ota_fn=0.72
.param level_res2_ota_pl={vdd-0.5} level_res2_ota_pb={vdd-0.55} level_res2_ota_cs=0.3 level_res2_ota_nbc=0.3
.param level_res2_ota_ocm={vcm} level_res2_ota_cmg={vcm} level_res2_ota_dp={vcm} level_res2_ota_dn={vcm}
.nodeset v(xres1.xota.tail)={level_res1_ota_tail} v(xres1.xota.xp)={level_res1_ota_xp}
.nodeset v(xres1.xota.xn)={level_res1_ota_xn} v(xres1.xota.qt)={level_res1_ota_qt}
.nodeset v(xres1.xota.rep)={level_res1_ota_rep} v(xres1.xota.vcasc)={level_res1_ota_vcasc}
.nodeset v(xres1.xota.fp)={level_res1_ota_fp} v(xres1.xota.fn)={level_res1_ota_fn}
.nodeset v(xres1.xota.pl)={level_res1_ota_pl} v(xres1.xota.pb)={level_res1_ota_pb}
.nodeset v(xres1.xota.cs)={level_res1_ota_cs} v(xres1.xota.nbc)={level_res1_ota_nbc}
.nodeset v(xres1.xota.ocm)={level_res1_ota_ocm} v(xres1.xota.cmg)={level_res1_ota_cmg}
.nodeset v(xres1.xota.dp)={level_res1_ota_dp} v(xres1.xota.dn)={level_res1_ota_dn}
.nodeset v(xres2.xota.tail)={level_res2_ota_tail} v(xres2.xota.xp)={level_res2_ota_xp}
.nodeset v(xres2.xota.xn)={level_res2_ota_xn} v(xres2.xota.qt)={level_res2_ota_qt}
.nodeset v(xres2.xota.rep)={level_res2_ota_rep} v(xres2.xota.vcasc)={level_res2_ota_vcasc}
.nodeset v(xres2.xota.fp)={level_res2_ota_fp} v(xres2.xota.fn)={level_res2_ota_fn}
.nodeset v(xres2.xota.pl)={level_res2_ota_pl} v(xres2.xota.pb)={level_res2_ota_pb}
.nodeset v(xres2.xota.cs)={level_res2_ota_cs} v(xres2.xota.nbc)={level_res2_ota_nbc}
.nodeset v(xres2.xota.ocm)={level_res2_ota_ocm} v(xres2.xota.cmg)={level_res2_ota_cmg}
.nodeset v(xres2.xota.dp)={level_res2_ota_dp} v(xres2.xota.dn)={level_res2_ota_dn}

* bootstrap switches of resonator1, whose top plate floats when held on
.param level_res1_bsp_top={held == 1 ? vcm + vdd : vdd} level_res1_bsp_gate={held == 1 ? vcm + vdd : 0}
.param level_res1_bsp_bot={held == 1 ? vcm : 0} level_res1_bsp_ctl={held == 1 ? vcm : vdd}
.param level_res1_bsn_top={held == 1 ? vcm + vdd : vdd} level_res1_bsn_gate={held == 1 ? vcm + vdd : 0}
.param level_res1_bsn_bot={held == 1 ? vcm : 0} level_res1_bsn_ctl={held == 1 ? vcm : vdd}
.nodeset v(xres1.xbsp.top)={level_res1_bsp_top} v(xres1.xbsp.gate)={level_res1_bsp_gate}
.nodeset v(xres1.xbsp.bot)={level_res1_bsp_bot} v(xres1.xbsp.ctl)={level_res1_bsp_ctl}
.nodeset v(xres1.xbsn.top)={level_res1_bsn_top} v(xres1.xbsn.gate)={level_res1_bsn_gate}
.nodeset v(xres1.xbsn.bot)={level_res1_bsn_bot} v(xres1.xbsn.ctl)={level_res1_bsn_ctl}

* inverter chain and gate stack of the same switches
* From zero these weak inverters threw the search off at ss_cold, where every
* later search of a phase fell back to source stepping without them.
.param level_res1_bsp_clkb={held == 1 ? 0 : vdd} level_res1_bsp_clkd={held == 1 ? vdd : 0}
.param level_res1_bsp_late={held == 1 ? 0 : vdd} level_res1_bsp_mid={held == 1 ? vdd - 0.2 : 0}
.param level_res1_bsn_clkb={held == 1 ? 0 : vdd} level_res1_bsn_clkd={held == 1 ? vdd : 0}
.param level_res1_bsn_late={held == 1 ? 0 : vdd} level_res1_bsn_mid={held == 1 ? vdd - 0.2 : 0}
.nodeset v(xres1.xbsp.clkb)={level_res1_bsp_clkb} v(xres1.xbsp.clkd)={level_res1_bsp_clkd}
.nodeset v(xres1.xbsp.late)={level_res1_bsp_late} v(xres1.xbsp.mid)={level_res1_bsp_mid}
.nodeset v(xres1.xbsn.clkb)={level_res1_bsn_clkb} v(xres1.xbsn.clkd)={level_res1_bsn_clkd}
.nodeset v(xres1.xbsn.late)={level_res1_bsn_late} v(xres1.xbsn.mid)={level_res1_bsn_mid}

* nodes left floating by the held switches: pair b and the summer's top plates
.param level_res1_bp1={vcm} level_res1_bb1={vcm} level_res1_bp2={vcm} level_res1_bb2={vcm}
.param level_res2_bp1={vcm} level_res2_bb1={vcm} level_res2_bp2={vcm} level_res2_bb2={vcm}
.param level_qp={vrefp} level_qn={vrefp}
.nodeset v(xres1.bp1)={level_res1_bp1} v(xres1.bb1)={level_res1_bb1}
.nodeset v(xres1.bp2)={level_res1_bp2} v(xres1.bb2)={level_res1_bb2}
.nodeset v(xres2.bp1)={level_res2_bp1} v(xres2.bb1)={level_res2_bb1}
.nodeset v(xres2.bp2)={level_res2_bp2} v(xres2.bb2)={level_res2_bb2}
.nodeset v(qp)={level_qp} v(qn)={level_qn}

* no gmin stepping
* Gmin stepping fails at ss_cold with the p2 switches held, with either solver.
* Source stepping alone reaches the point that it reached after that failure.
.option gminsteps=0
