.subckt ota1 vdd vss inp inn outp outn vcm ibias

* bias from the 1 uA input current
xmb0 ibias ibias vss vss sg13_lv_nmos w=6u l=8u ng=1 m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 0.5 uA units, wide and long for low vdss and matched mirrors
xmbn nbc ibias vss vss sg13_lv_nmos w=6u l=8u ng=1 m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmbc pb vcm nbc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds xmbn near the drain voltage of xmb0
xmbp pb pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow unit keeps the gate load on pb small for a fast start

* replica of the input pair on its own tail
* the first-stage loads mirror its current and the cascode gate sits on its
* tail, so neither the load current nor the input drains follow the input
* common mode through the main tail
* pl must settle within about a microsecond. The summing nodes float
* and follow the output common mode, so a slow pl lets the loads outlast the
* starved input pair and the resonator relaxes between the rails.
xmqt qt ibias vss vss sg13_lv_nmos w=6u l=8u ng=1 m=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 1.5 uA, 1 uA for the pair and 0.5 uA from the cascode stack
xmq1 pl inp qt vss sg13_lv_nmos w=0.37u l=2u ng=1 as=0.126p ad=0.126p ps=1.42u pd=1.42u ; same current density as xm1
xmq2 pl inn qt vss sg13_lv_nmos w=0.37u l=2u ng=1 as=0.126p ad=0.126p ps=1.42u pd=1.42u
xmpl pl pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small units, about 4 pF on pl against 16 pF with 12u squares
xmrp vcasc pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrc vcasc vcasc rep vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; same density as xm3
xmrr rep rep qt vss sg13_lv_nmos w=4.7u l=4u ng=1 as=1.598p ad=1.598p ps=10.08u pd=10.08u ; sets the input drain above the tail, shares the ff_hot headroom between xm1 and xm3

* first stage
xmt tail ibias vss vss sg13_lv_nmos w=6u l=8u ng=1 m=12 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA
xm1 xp inp tail vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; width trades the tail headroom at ss_hot against the xm1 and xm3 headroom at ff_hot
xm2 xn inn tail vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xm3 fp vcasc xp vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide for low vdss at ff_hot
xm4 fn vcasc xn vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm5 fp pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3.5 uA, the input current plus half the cmfb reference share
xm6 fn pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode sense pair sharing the first stage
* the vcm halves feed the input drains, so the first stage amplifies the
* common-mode error and one loop closes across both stages
xmct cs ibias vss vss sg13_lv_nmos w=6u l=8u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2 uA
xms1 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion for the highest gm per current
xms2 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1 xp vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 xn vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra outp ocm vss rppd w=0.5u l=384u b=9 ; 2 Mohm, loads the output less than the second stage
xrb outn ocm vss rppd w=0.5u l=384u b=9
xca ocm outp cap_cmim w=16u l=16u ; keeps the sense flat against the sense gate and resistor capacitance
xcb ocm outn cap_cmim w=16u l=16u
xrcm ocm cmg vss rppd w=0.5u l=2u b=0

* second stage
xm7 dp fp vss vss sg13_lv_nmos w=0.94u l=3.7u ng=1 as=0.32p ad=0.32p ps=2.56u pd=2.56u ; long to narrow its corner spread and offset, not denser because that slows the settling at ss_hot
xm8 dn fn vss vss sg13_lv_nmos w=0.94u l=3.7u ng=1 as=0.32p ad=0.32p ps=2.56u pd=2.56u
xm9 dp pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 9 uA
xm10 dn pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output resistors, the break point of both loops for the loop benches
* every path back to the first stage, through the sense pair or the
* feedback capacitors, leaves through them, while the miller loop stays inside
xrop dp outp vss rppd w=2u l=0.5u b=0 ; about 100 ohm
xron dn outn vss rppd w=2u l=0.5u b=0

* miller compensation
xrzp fp zp vss rppd w=0.5u l=122u b=0 ; about 62 kohm, puts the zero near the crossover for phase lead at ff and 85 C
xrzn fn zn vss rppd w=0.5u l=122u b=0
xccp zp dp cap_cmim w=24.4u l=24.4u ; 0.9 pF
xccn zn dn cap_cmim w=24.4u l=24.4u

.ends
