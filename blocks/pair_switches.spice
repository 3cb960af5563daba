* Four boosted switches per capacitor. Straight puts capacitor 1 from sn to outp
* and capacitor 2 from sp to outn; crossed swaps the sides, which inverts the
* stored differential value.
.subckt pair_switches vss t1 b1 t2 b2 sp sn outp outn straight crossed
xs1 t1 straight sn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 b1 straight_late outp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 t2 straight sp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 b2 straight_late outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 t1 crossed sp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 b1 crossed_late outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 t2 crossed sn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 b2 crossed_late outp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The output-side gates follow the select through about 200 kOhm (near 2 ns), so
* the summing-side switches open first when a pair is parked. Otherwise the
* channel charge of the output-side switches, which follows the output voltage,
* reaches the summing node and passes to the next pair (0.38 % a use in resonator2).
xrs straight straight_late vss rppd w=0.5u l=390u b=0
xrc crossed crossed_late vss rppd w=0.5u l=390u b=0
.ends pair_switches
