* resonator1 as an extraction writes it, coupling case: Cg switches by their nets, y2 couplings to the plates

.subckt resonator1 vdd vss inp inn y2p y2n vcm g_p1 g_p2 outp outn
X0 tp bp cap_cmim l=8u w=8u
X1 tn bn cap_cmim l=8u w=8u
X2 tp gp cap_cmim l=1.865u w=1.655u
X3 tn gn cap_cmim l=1.865u w=1.655u
X4 ap1 ab1 cap_cmim l=8u w=8u
X5 ap2 ab2 cap_cmim l=8u w=8u
X6 bp1 bb1 cap_cmim l=8u w=8u
X7 bp2 bb2 cap_cmim l=8u w=8u
X8 gp g_p1 y2n vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X9 y2p g_p1 gn vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X10 y2p g_p1 gn vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X11 gp g_p2 vcm vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X12 gn g_p2 vcm vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X13 xota_xp sp xota_tail vss sg13_lv_nmos ad=0.374p pd=2.88u as=0.374p ps=2.88u w=1.1u l=2u
X14 xota_xn sn xota_tail vss sg13_lv_nmos ad=0.374p pd=2.88u as=0.374p ps=2.88u w=1.1u l=2u
X15 ap1 g_as sn vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
Cw0 bb1 y2p 4.35e-15
Cw1 y2p bn 4.26e-15
Cw2 y2n tp 5e-16
Cw3 y2n ab2 6e-16
Cw4 ab2 y2n 6e-16
Cw5 vcm y2p 4e-15
Cw6 gp y2n 4.2e-16
Cw7 sp vss 2e-14
Cw8 sn xota_tail 3e-14
Cw9 sp sp 1e-14
.ends resonator1
