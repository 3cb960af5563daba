.subckt comparator vdd vss inp inn strobe bit bitb

* tail
xm1 tail strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, separate instances for independent mismatch, longer than minimum for offset
xm2 dp inp tail vss sg13_lv_nmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3 dn inn tail vss sg13_lv_nmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regenerative pair
xm4 latn latp dp vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 latp latn dn vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 latn latp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 latp latn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset of every internal node to vdd, so that no charge is left from the last decision
xm8 latn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 latp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 dp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 dn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers, so that the latch state never loads the regenerative nodes unevenly
xm12 set latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm13 set latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 rst latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm15 rst latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor set-reset latch
xm16 bitb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 bitb bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18 bitb set pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm19 pb bit vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm20 bit rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21 bit bitb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22 bit rst pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm23 pa bitb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
