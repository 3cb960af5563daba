.subckt booster vdd vss vcm clk out

* clock buffers
xm1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 bot clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 bot clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost capacitor, 1.7 pF against about 100 fF of gates and wire
xc1 top bot cap_cmim w=34u l=34u
cw_top top vss 5f ; wire estimate

* precharge of top while out is low
xm5 top out vcm top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output pass device
xm6 out vcm top top sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cascoded pull-down
xm7 out vdd mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm8 mid clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends
