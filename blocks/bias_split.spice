.subckt bias_split vdd vss ibias ib1 ib2

* 2 uA in, 1 uA to each ota at equal drain voltages
* The short mirrors run at unequal drain voltages in the modulator, so each
* ota gets somewhat more than 1 uA.
xmb0a ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb0b ibias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1 pbias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 ib1 pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 ib2 pbias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_split
