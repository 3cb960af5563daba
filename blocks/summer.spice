.subckt summer vdd vss up un y1p y1n y2p y2n vrefp vcm g_p1 g_p2 p2b outp outn

* weights 1 : b1 : b2 with b1 = 1.915 and b2 = 0.933
xcu_p outp bup cap_cmim w=8.01u l=8.215u
xcu_n outn bun cap_cmim w=8.01u l=8.215u
xc1_p outp b1p cap_cmim w=11.145u l=11.345u
xc1_n outn b1n cap_cmim w=11.145u l=11.345u
xc2_p outp b2p cap_cmim w=7.805u l=7.86u
xc2_n outn b2n cap_cmim w=7.805u l=7.86u

* bottom plates on the signals during p1
xmu1p bup g_p1 up vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu1n bun g_p1 un vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11p b1p g_p1 y1p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11n b1n g_p1 y1n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21p b2p g_p1 y2p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21n b2n g_p1 y2n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom plates on vcm during p2
xmu2p bup g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu2n bun g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12p b1p g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12n b1n g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22p b2p g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22n b2n g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* top plates reset to vrefp during p2, the comparator input level
xmrp outp p2b vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn outn p2b vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates, removed once drawn
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends summer
