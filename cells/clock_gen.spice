.subckt clock_gen vdd vss clk p1 p1e p2 p2e p2b as bs ax bx strobe

* clock input
xi1 clk clkn vdd vss clock_gen_inv
xi2 clkn clki vdd vss clock_gen_inv

* cross-coupled non-overlap, early phases
xn1 clkn p2fb p1e_raw vdd vss clock_gen_nor2
xn2 clki p1fb p2e_raw vdd vss clock_gen_nor2

* p1 falls about 15 ns after p1e, strobe tap at about half of it
xd1a p1e_raw d1a vdd vss clock_gen_slow
xd1b d1a d1b vdd vss clock_gen_slow
xd1c d1b d1c vdd vss clock_gen_slow
xd1d d1c d1d vdd vss clock_gen_slow
xd1e d1d d1e vdd vss clock_gen_slow
xd1f d1e d1f vdd vss clock_gen_slow
xd1g d1f d1g vdd vss clock_gen_slow
xd1h d1g d1h vdd vss clock_gen_slow
xn3 p1e_raw d1h p1_late_n vdd vss clock_gen_nor2
xi3 p1_late_n p1_late vdd vss clock_gen_inv

* p2 falls about 15 ns after p2e
xd2a p2e_raw d2a vdd vss clock_gen_slow
xd2b d2a d2b vdd vss clock_gen_slow
xd2c d2b d2c vdd vss clock_gen_slow
xd2d d2c d2d vdd vss clock_gen_slow
xd2e d2d d2e vdd vss clock_gen_slow
xd2f d2e d2f vdd vss clock_gen_slow
xd2g d2f d2g vdd vss clock_gen_slow
xd2h d2g d2h vdd vss clock_gen_slow
xn4 p2e_raw d2h p2_late_n vdd vss clock_gen_nor2
xi4 p2_late_n p2_late vdd vss clock_gen_inv

* non-overlap gaps of about 13 ns
xg1a p1_late g1a vdd vss clock_gen_slow
xg1b g1a g1b vdd vss clock_gen_slow
xg1c g1b g1c vdd vss clock_gen_slow
xg1d g1c g1d vdd vss clock_gen_slow
xg1e g1d g1e vdd vss clock_gen_slow
xg1f g1e g1f vdd vss clock_gen_slow
xg1g g1f g1g vdd vss clock_gen_slow
xg1h g1g p1fb vdd vss clock_gen_slow
xg2a p2_late g2a vdd vss clock_gen_slow
xg2b g2a g2b vdd vss clock_gen_slow
xg2c g2b g2c vdd vss clock_gen_slow
xg2d g2c g2d vdd vss clock_gen_slow
xg2e g2d g2e vdd vss clock_gen_slow
xg2f g2e g2f vdd vss clock_gen_slow
xg2g g2f g2g vdd vss clock_gen_slow
xg2h g2g p2fb vdd vss clock_gen_slow

* output drivers
xo1 p1e_raw o1 vdd vss clock_gen_inv
xo2 o1 p1e vdd vss clock_gen_inv4
xo3 p1_late o3 vdd vss clock_gen_inv
xo4 o3 p1 vdd vss clock_gen_inv4
xo5 p2e_raw o5 vdd vss clock_gen_inv
xo6 o5 p2e vdd vss clock_gen_inv4
xo7 p2_late o7 vdd vss clock_gen_inv
xo8 o7 p2 vdd vss clock_gen_inv4
xo9 p2_late p2b vdd vss clock_gen_inv4

* strobe from the end of p1e until the next p1e
xn5 p1e_raw d1d strobe_raw vdd vss clock_gen_nor2
xo10 strobe_raw o10 vdd vss clock_gen_inv
xo11 o10 strobe vdd vss clock_gen_inv4

* boundary window inside the gap after p2 falls, between two taps of its gap delay
xn6 g2b g2e window vdd vss clock_gen_nor2
xi5 window window_n vdd vss clock_gen_inv
xi6 window_n boundary vdd vss clock_gen_inv

* twisted-ring pair counter, advanced on the start of the boundary window
xf0 q1n boundary q0 q0n vdd vss clock_gen_dff
xf1 q0 boundary q1 q1n vdd vss clock_gen_dff

* pair select decode, held low in the boundary window
xs1 boundary q1 q0 sa vdd vss clock_gen_nor3
xs2 boundary q1 q0n sb vdd vss clock_gen_nor3
xs3 boundary q1n q0n sc vdd vss clock_gen_nor3
xs4 boundary q1n q0 sd vdd vss clock_gen_nor3
xs5 sa sa_n vdd vss clock_gen_inv
xs6 sa_n as vdd vss clock_gen_inv4
xs7 sb sb_n vdd vss clock_gen_inv
xs8 sb_n bs vdd vss clock_gen_inv4
xs9 sc sc_n vdd vss clock_gen_inv
xs10 sc_n ax vdd vss clock_gen_inv4
xs11 sd sd_n vdd vss clock_gen_inv
xs12 sd_n bx vdd vss clock_gen_inv4

.ends

.subckt clock_gen_inv a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt clock_gen_inv4 a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* delay stage, long channels for about 1.6 ns at tt
.subckt clock_gen_slow a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2 y a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt clock_gen_nor2 a b y vdd vss
xm1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 y b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

.subckt clock_gen_nor3 a b c y vdd vss
xm1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 n1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 n2 b n1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 y c n2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends

* static master-slave flip-flop, rising edge
.subckt clock_gen_dff d ck q qn vdd vss
xc1 ck ckn vdd vss clock_gen_inv
xc2 ckn ckp vdd vss clock_gen_inv

* master, open while ck is low
xm1 d ckn m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 d ckp m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1 m1 m2 vdd vss clock_gen_inv
xi2 m2 m3 vdd vss clock_gen_inv
xm3 m3 ckp m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 m3 ckn m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave, open while ck is high
xm5 m2 ckp s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 m2 ckn s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3 s1 q vdd vss clock_gen_inv
xi4 q qn vdd vss clock_gen_inv
xm7 qn ckn s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 qn ckp s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
