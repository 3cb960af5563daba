.subckt clock_gen vdd vss clk p1 p1e p2 p2e p2b as bs ax bx strobe

* p1 enable, clk high and p2 off
xm1 s clk s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 s1 p2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 s clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 s p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gap before p1e rises. The pmos recharges a1 as soon as clk falls, so that
* p1e falls without the delay. Every rppd body sits on its own end (an nwell
* island under the poly), because with the bodies on vss the clock tree run
* stopped with a timestep too small on a quiet ramp.
xr1 s a1 a1 rppd w=0.5u l=84u
xc1 a1 vss cap_cmim w=14u l=14u
xm5 a1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p1e
xm6 p1e a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 p1e a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p1 falls after p1e by the slow rise of n1, and rises a few ns after p1e, so
* that the new pair select is on first
xm8 n1d p1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 n1u p1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 n1u n1 n1 rppd w=0.5u l=96u
xr3 n1 n1d n1d rppd w=0.5u l=41u
xc2 n1 vss cap_cmim w=14u l=14u

* p1 and strobe
xm10 p1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 p1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm12 strobe p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 strobe p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gap before p2e rises, clk low and p1 off
xm14 a2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 a2 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm16 a2p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm17 a2u p1 a2p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4 a2u a2 a2 rppd w=0.5u l=117u
xc3 a2 vss cap_cmim w=14u l=14u

* p2e, through a plain inverter so that the gap ends at mid supply
xm18 x2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm19 x2 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 p2e x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm21 p2e x2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* p2 falls after p2e by the slow rise of n2
xm22 n2 p2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23 n2u p2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr5 n2u n2 n2 rppd w=0.5u l=96u
xc4 n2 vss cap_cmim w=14u l=14u

* p2 and p2b
xm24 p2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm25 p2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm26 p2b p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm27 p2b p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Boundary window, from a few ns after p2 falls until p1e rises. Its slow
* rise lets p2 finish falling before the selects drop.
xm28 window s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm29 window p1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm30 wp s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm31 wu p1e wp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr6 wu window window rppd w=0.5u l=46u
xc5 window vss cap_cmim w=10u l=10u

* two-bit twisted-ring counter, masters on p2, slaves in the window
xl1 p2 q1b q1 m0 m0b vdd vss clock_gen_latch
xl2 p2 q0 q0b m1 m1b vdd vss clock_gen_latch
xl3 window m0 m0b q0 q0b vdd vss clock_gen_latch
xl4 window m1 m1b q1 q1b vdd vss clock_gen_latch

* select decode, (q1 q0) = 00 as, 01 bs, 11 ax, 10 bx, all off in the window
xm32 t window vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm33 u0 q1 t vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm34 u1 q1b t vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm35 as q0 u0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm36 bs q0b u0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm37 ax q0b u1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm38 bx q0 u1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm39 as window vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm40 as q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm41 as q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm42 bs window vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm43 bs q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm44 bs q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm45 ax window vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm46 ax q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm47 ax q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm48 bx window vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm49 bx q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm50 bx q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends

* Static latch written through nmos while ck is high, q follows d. The write
* stack must overcome the weak pmos only when ck is well above threshold, so a
* slave flips after the decode has already pulled the selects down. The pmos
* are uneven so that the operating point never rests on the balanced state.
.subckt clock_gen_latch ck d db q qb vdd vss
xm1 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 q qb vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.122p ad=0.122p ps=1.4u pd=1.4u
xm3 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 qb d foot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm6 q db foot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm7 foot ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends
