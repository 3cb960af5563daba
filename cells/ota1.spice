.subckt ota1 vdd vss inp inn outp outn vcm ibias

* bias from the 1 uA input
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbn nbc ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbc pb vcm nbc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbp pb pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate from a replica of the input device
xmrp vcasc pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrc vcasc vcasc rep vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmrr rep rep tail vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first stage
xmt tail ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=14 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 xp inp tail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 xn inn tail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 fp vcasc xp vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm4 fn vcasc xn vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm5 fp pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 fn pb vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode sense pair, reference halves feed the input drains
xmct cs ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1 xp vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 xn vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra outp ocm vss rppd w=0.5u l=192u b=9
xrb outn ocm vss rppd w=0.5u l=192u b=9
xca ocm outp cap_cmim w=8u l=8u
xcb ocm outn cap_cmim w=8u l=8u
xrcm ocm cmg vss rppd w=0.5u l=2u b=0

* second stage
xm7 outp fp vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8 outn fn vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm9 outp pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 outn pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation
xrzp fp zp vss rppd w=0.5u l=97u b=0
xrzn fn zn vss rppd w=0.5u l=97u b=0
xccp zp outp cap_cmim w=24.4u l=24.4u
xccn zn outn cap_cmim w=24.4u l=24.4u
cbp outp vss 30f
cbn outn vss 30f

.ends
