.subckt ota2 vdd vss inp inn outp outn vcm ibias

* bias from the 1 uA input current
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 uA units, long for low vdss and matched mirrors
xmbn nbc ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbc pb vcm nbc vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds xmbn near the drain voltage of xmb0
xmbp pb pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow unit keeps the gate load on pb small for a fast start

* replica of the input pair on its own tail
* the first-stage loads mirror its current and the cascode gate sits on its
* tail, so neither the load current nor the input drains follow the input
* common mode through the main tail
* pl must settle within about a microsecond. The summing nodes float
* and follow the output common mode, so a slow pl lets the loads outlast the
* starved input pair and the resonator relaxes between the rails.
xmqt qt ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 uA, 1 uA for the pair and 0.5 uA from the cascode stack
xmq1 pl inp qt vss sg13_lv_nmos w=0.32u l=2u ng=1 as=0.109p ad=0.109p ps=1.32u pd=1.32u ; same current density as xm1
xmq2 pl inn qt vss sg13_lv_nmos w=0.32u l=2u ng=1 as=0.109p ad=0.109p ps=1.32u pd=1.32u
xmpl pl pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small units, about 2 pF on pl against 10 pF with 12u squares
xmrp vcasc pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrc vcasc vcasc rep vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; same density as xm3
xmrr rep rep qt vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets the input drain above the tail by its vgs

* first stage
xmt tail ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 uA
xm1 xp inp tail vss sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; moderate inversion raises vgs so the tail keeps headroom at ss_cold
xm2 xn inn tail vss sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm3 fp vcasc xp vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide for low vdss at ff_hot
xm4 fn vcasc xn vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm5 fp pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 uA, the input current plus half the cmfb reference share
xm6 fn pl vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode sense pair sharing the first stage
* the vcm halves feed the input drains, so the first stage amplifies the
* common-mode error and one loop closes across both stages
xmct cs ibias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA
xms1 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion for the highest gm per current
xms2 vdd cmg cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1 xp vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 xn vcm cs vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra outp ocm vss rppd w=0.5u l=384u b=9 ; 2 Mohm, loads the output less than the second stage
xrb outn ocm vss rppd w=0.5u l=384u b=9
xca ocm outp cap_cmim w=13.6u l=13.6u ; keeps the sense flat against the sense gate and resistor capacitance
xcb ocm outn cap_cmim w=13.6u l=13.6u
xrcm ocm cmg vss rppd w=0.5u l=2u b=0

* second stage
xm7 dp fp vss vss sg13_lv_nmos w=0.15u l=1.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dense, so vgs stays high at ff_hot for cascode headroom
xm8 dn fn vss vss sg13_lv_nmos w=0.15u l=1.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm9 dp pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 uA
xm10 dn pb vdd vdd sg13_lv_pmos w=2u l=6u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output resistors, the break point of both loops for the loop benches
* every path back to the first stage, through the sense pair or the
* feedback capacitors, leaves through them, while the miller loop stays inside
xrop dp outp vss rppd w=2u l=0.5u b=0 ; about 100 ohm
xron dn outn vss rppd w=2u l=0.5u b=0

* miller compensation
xrzp fp zp vss rppd w=0.5u l=195u b=0 ; about 100 kohm, moves the zero into the left half plane
xrzn fn zn vss rppd w=0.5u l=195u b=0
xccp zp dp cap_cmim w=18u l=18u ; 0.5 pF
xccn zn dn cap_cmim w=18u l=18u
cbp dp vss 15f ; mim bottom plate estimate
cbn dn vss 15f

.ends
