.subckt resonator2 vdd vss inp inn vcm ibias g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx outp outn

* sampling capacitors, 3 units each; bottom plates on y1 during p1, vcm during p2
xcs_p tp bp cap_cmim w=8u l=8u m=3
xcs_n tn bn cap_cmim w=8u l=8u m=3
xmb1p bp g_p1 inp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n bn g_p1 inn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2p bp g_p2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n bn g_p2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Top plates go to vcm on p1e and to the opposite summing node on p2e. The
* crossing makes a packet add to the stored value with its own sign.
xmt1p tp g_p1e vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1n tn g_p1e vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2p tp g_p2e sn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2n tn g_p2e sp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback pairs a and b, 5 units per capacitor
xcra_p ap1 ab1 cap_cmim w=8u l=8u m=5
xcra_n ap2 ab2 cap_cmim w=8u l=8u m=5
xcrb_p bp1 bb1 cap_cmim w=8u l=8u m=5
xcrb_n bp2 bb2 cap_cmim w=8u l=8u m=5
xpa vss ap1 ab1 ap2 ab2 sp sn outp outn g_as g_ax pair_switches
xpb vss bp1 bb1 bp2 bb2 sp sn outp outn g_bs g_bx pair_switches

xota vdd vss sp sn outp outn vcm ibias ota2

* wire estimates, removed once drawn
cw_sp sp vss 30f
cw_sn sn vss 30f
cw_tp tp vss 15f
cw_tn tn vss 15f
cw_bp bp vss 15f
cw_bn bn vss 15f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_ab1 ab1 vss 10f
cw_ab2 ab2 vss 10f
cw_bb1 bb1 vss 10f
cw_bb2 bb2 vss 10f
.ends resonator2
