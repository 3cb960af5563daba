.subckt resonator1 vdd vss inp inn y2p y2n vrefp vrefn vcm ibias p1 p2 bit bitb
+ g_p1 g_p1e g_p2 g_p2e g_as g_bs g_ax g_bx outp outn

* input sampling, bottom plates on p1
xbsp vdd vss p1 inp bp bootstrap_switch
xbsn vdd vss p1 inn bn bootstrap_switch

* sampling capacitors, 10 units each
xcs_p tp bp cap_cmim w=8u l=8u m=10
xcs_n tn bn cap_cmim w=8u l=8u m=10

* coupling from y2, crossed so that it subtracts
xcg_p tp gp cap_cmim w=1.655u l=1.865u
xcg_n tn gn cap_cmim w=1.655u l=1.865u
xmg1p gp g_p1 y2n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n gn g_p1 y2p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p gp g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n gn g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Top plates go to vcm on p1e and to the opposite summing node on p2e. The
* crossing makes a packet add to the stored value with its own sign.
xmt1p tp g_p1e vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1n tn g_p1e vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2p tp g_p2e sn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2n tn g_p2e sp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac gating, p2 and the bit
xna1 na p2 bit vdd vss nand2
xna2 nb p2 bitb vdd vss nand2
xia1 aa na vdd vss inv
xia2 ab nb vdd vss inv

* dac switches, pmos to vrefp and nmos to vrefn at logic levels
xmdpp bp na vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdnp bp ab vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdpn bn nb vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdnn bn aa vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback pairs a and b, 23 units per capacitor
xcra_p ap1 ab1 cap_cmim w=8u l=8u m=23
xcra_n ap2 ab2 cap_cmim w=8u l=8u m=23
xcrb_p bp1 bb1 cap_cmim w=8u l=8u m=23
xcrb_n bp2 bb2 cap_cmim w=8u l=8u m=23
xpa vss ap1 ab1 ap2 ab2 sp sn outp outn g_as g_ax pair_switches
xpb vss bp1 bb1 bp2 bb2 sp sn outp outn g_bs g_bx pair_switches

xota vdd vss sp sn outp outn vcm ibias ota1
.ends resonator1
