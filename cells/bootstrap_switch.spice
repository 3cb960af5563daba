.subckt bootstrap_switch vdd vss clk in out

* clock inverter
xm1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input switch, wide for a flat on-resistance at ss_cold
xm3 in gate out vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bootstrap capacitor, 0.5 pF against about 40 fF on the gate node
xc1 top bot cap_cmim w=18u l=18u
cw_bot bot vss 5f ; wire estimate with the mim bottom plate
cw_top top vss 2f ; wire estimate

* bottom plate released late, so that the gate is off before the plate is pulled down
xm13 clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm14 clkd clkb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm15 late clkd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm16 late clkd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* charge phase
xm4 top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 bot late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 ctl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge, cascoded so that no oxide sees more than vdd
xm7 gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 mid clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track phase
xm9 gate ctl top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 bot gate in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 ctl clk bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 ctl gate bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
