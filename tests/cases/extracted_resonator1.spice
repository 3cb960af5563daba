* resonator1 as an extraction writes it, parser case: numbered units, plates named as in the schematic

.subckt resonator1 vdd vss outp outn
X0 tp bp cap_cmim l=8u w=8u
X1 tp bp cap_cmim l=8u w=8u
X2 tn bn cap_cmim l=8u w=8u
X3 tn bn cap_cmim w=8u
+ l=8u
X4 tp gp cap_cmim l=1.865u w=1.655u
X5 tn gn cap_cmim l=1.865u w=1.655u
X6 ap1 ab1 cap_cmim l=8u w=8u
X7 ap2 ab2 cap_cmim l=8u w=8u
X8 bp1 bb1 cap_cmim l=8u w=8u
X9 bp2 bb2 cap_cmim l=8u w=8u
X10 vss vss cap_cmim l=8u w=8u
X11 tp vcm vss vss sg13_lv_nmos w=2u l=0.13u
Cw0 gp tp 1e-15
Cw1 tn gn 2e-15
Cw2 gp tn 5e-15
Cw3 tp vss 3e-14
Cw4 ab1 ap1 4e-16
.ends resonator1
