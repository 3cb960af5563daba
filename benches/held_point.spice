let level = v(xres1.sp)
alterparam level_res1_sp = $&level
let level = v(xres1.sn)
alterparam level_res1_sn = $&level
let level = v(y1p)
alterparam level_y1p = $&level
let level = v(y1n)
alterparam level_y1n = $&level
let level = v(xres2.sp)
alterparam level_res2_sp = $&level
let level = v(xres2.sn)
alterparam level_res2_sn = $&level
let level = v(y2p)
alterparam level_y2p = $&level
let level = v(y2n)
alterparam level_y2n = $&level
let level = v(xres1.xota.tail)
alterparam level_res1_ota_tail = $&level
let level = v(xres1.xota.xp)
alterparam level_res1_ota_xp = $&level
let level = v(xres1.xota.xn)
alterparam level_res1_ota_xn = $&level
let level = v(xres1.xota.qt)
alterparam level_res1_ota_qt = $&level
let level = v(xres1.xota.rep)
alterparam level_res1_ota_rep = $&level
let level = v(xres1.xota.vcasc)
alterparam level_res1_ota_vcasc = $&level
let level = v(xres1.xota.fp)
alterparam level_res1_ota_fp = $&level
let level = v(xres1.xota.fn)
alterparam level_res1_ota_fn = $&level
let level = v(xres1.xota.pl)
alterparam level_res1_ota_pl = $&level
let level = v(xres1.xota.pb)
alterparam level_res1_ota_pb = $&level
let level = v(xres1.xota.cs)
alterparam level_res1_ota_cs = $&level
let level = v(xres1.xota.nbc)
alterparam level_res1_ota_nbc = $&level
let level = v(xres1.xota.ocm)
alterparam level_res1_ota_ocm = $&level
let level = v(xres1.xota.cmg)
alterparam level_res1_ota_cmg = $&level
let level = v(xres1.xota.dp)
alterparam level_res1_ota_dp = $&level
let level = v(xres1.xota.dn)
alterparam level_res1_ota_dn = $&level
let level = v(xres2.xota.tail)
alterparam level_res2_ota_tail = $&level
let level = v(xres2.xota.xp)
alterparam level_res2_ota_xp = $&level
let level = v(xres2.xota.xn)
alterparam level_res2_ota_xn = $&level
let level = v(xres2.xota.qt)
alterparam level_res2_ota_qt = $&level
let level = v(xres2.xota.rep)
alterparam level_res2_ota_rep = $&level
let level = v(xres2.xota.vcasc)
alterparam level_res2_ota_vcasc = $&level
let level = v(xres2.xota.fp)
alterparam level_res2_ota_fp = $&level
let level = v(xres2.xota.fn)
alterparam level_res2_ota_fn = $&level
let level = v(xres2.xota.pl)
alterparam level_res2_ota_pl = $&level
let level = v(xres2.xota.pb)
alterparam level_res2_ota_pb = $&level
let level = v(xres2.xota.cs)
alterparam level_res2_ota_cs = $&level
let level = v(xres2.xota.nbc)
alterparam level_res2_ota_nbc = $&level
let level = v(xres2.xota.ocm)
alterparam level_res2_ota_ocm = $&level
let level = v(xres2.xota.cmg)
alterparam level_res2_ota_cmg = $&level
let level = v(xres2.xota.dp)
alterparam level_res2_ota_dp = $&level
let level = v(xres2.xota.dn)
alterparam level_res2_ota_dn = $&level
let level = v(xres1.xbsp.top)
alterparam level_res1_bsp_top = $&level
let level = v(xres1.xbsp.gate)
alterparam level_res1_bsp_gate = $&level
let level = v(xres1.xbsp.bot)
alterparam level_res1_bsp_bot = $&level
let level = v(xres1.xbsp.ctl)
alterparam level_res1_bsp_ctl = $&level
let level = v(xres1.xbsn.top)
alterparam level_res1_bsn_top = $&level
let level = v(xres1.xbsn.gate)
alterparam level_res1_bsn_gate = $&level
let level = v(xres1.xbsn.bot)
alterparam level_res1_bsn_bot = $&level
let level = v(xres1.xbsn.ctl)
alterparam level_res1_bsn_ctl = $&level
let level = v(xres1.xbsp.clkb)
alterparam level_res1_bsp_clkb = $&level
let level = v(xres1.xbsp.clkd)
alterparam level_res1_bsp_clkd = $&level
let level = v(xres1.xbsp.late)
alterparam level_res1_bsp_late = $&level
let level = v(xres1.xbsp.mid)
alterparam level_res1_bsp_mid = $&level
let level = v(xres1.xbsn.clkb)
alterparam level_res1_bsn_clkb = $&level
let level = v(xres1.xbsn.clkd)
alterparam level_res1_bsn_clkd = $&level
let level = v(xres1.xbsn.late)
alterparam level_res1_bsn_late = $&level
let level = v(xres1.xbsn.mid)
alterparam level_res1_bsn_mid = $&level
let level = v(xres1.bp1)
alterparam level_res1_bp1 = $&level
let level = v(xres1.bb1)
alterparam level_res1_bb1 = $&level
let level = v(xres1.bp2)
alterparam level_res1_bp2 = $&level
let level = v(xres1.bb2)
alterparam level_res1_bb2 = $&level
let level = v(xres2.bp1)
alterparam level_res2_bp1 = $&level
let level = v(xres2.bb1)
alterparam level_res2_bb1 = $&level
let level = v(xres2.bp2)
alterparam level_res2_bp2 = $&level
let level = v(xres2.bb2)
alterparam level_res2_bb2 = $&level
let level = v(qp)
alterparam level_qp = $&level
let level = v(qn)
alterparam level_qn = $&level
