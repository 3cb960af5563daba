ota1 dc gain and first-stage headroom

vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmr 0 {vcm}
rcm vcmr vcm 50
ccm vcm 0 1n
ibias vdd ibias 1u

* differential dc servo, open above a few mHz, and the ac drive
esp sdp vcm outn outp 0.5
esn sdn vcm outp outn 0.5
lfbp sdp fbp 1g
lfbn sdn fbn 1g
vdp dp vcm dc 0 ac 0.5
vdn dn vcm dc 0 ac -0.5
cdp dp fbp 1
cdn dn fbn 1

* integrating-phase load
rinp fbp inp 1
rinn fbn inn 1
rswfp outp rfp 1.5k
rswfn outn rfn 1.5k
ccrp rfp inn 2.14p
ccrn rfn inp 2.14p
rswsp inp sp 1.5k
rswsn inn sn 1.5k
ccsp sp vcm 0.97p
ccsn sn vcm 0.97p
ccgp inp vss 5f
ccgn inn vss 5f
cpp inp vss 0.2p
cpn inn vss 0.2p
clp outp vss 0.1p
cln outn vss 0.1p

xdut vdd vss inp inn outp outn vcm ibias ota1

.control
op

* first-stage levels from node voltages alone, because an extracted netlist
* renumbers its devices and they cannot be probed by name
let supply_ua = -1e6*i(vdd)
let out_cm_mv = 500*(v(outp) + v(outn))
let out_offset_mv = 1000*(v(outp) - v(outn))
let stage1_out_mv = 500*(v(xdut.fp) + v(xdut.fn))
let stage2_vgs_mv = 1000*v(xdut.fp)
let tail_mv = 1000*v(xdut.tail)
let in_vds_mv = 1000*min(v(xdut.xp) - v(xdut.tail), v(xdut.xn) - v(xdut.tail))
let casc_vds_mv = 1000*min(v(xdut.fp) - v(xdut.xp), v(xdut.fn) - v(xdut.xn))
let load_vsd_mv = 1000*min(v(vdd) - v(xdut.fp), v(vdd) - v(xdut.fn))
echo "supply_ua = $&supply_ua"
echo "out_cm_mv = $&out_cm_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "stage1_out_mv = $&stage1_out_mv"
echo "stage2_vgs_mv = $&stage2_vgs_mv"
echo "tail_mv = $&tail_mv"
echo "in_vds_mv = $&in_vds_mv"
echo "casc_vds_mv = $&casc_vds_mv"
echo "load_vsd_mv = $&load_vsd_mv"

* differential gain at 1 Hz, far below the first pole and far above the servo
ac dec 10 0.1 100meg
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find gain at=1
.endc
.end
