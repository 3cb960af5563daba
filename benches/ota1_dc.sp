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

* headroom of the first stage; the kit wraps each PSP device in a subcircuit,
* so its saturation voltage is read as @n.<instance>.nsg13_lv_nmos[vdss]
let margin_tail_mv = 1000*(@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let margin_in1 = 1000*(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let margin_in2 = 1000*(@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
let margin_casc1 = 1000*(@n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss])
let margin_casc2 = 1000*(@n.xdut.xm4.nsg13_lv_nmos[vds] - @n.xdut.xm4.nsg13_lv_nmos[vdss])
let margin_load1 = 1000*(@n.xdut.xm5.nsg13_lv_pmos[vds] - @n.xdut.xm5.nsg13_lv_pmos[vdss])
let margin_load2 = 1000*(@n.xdut.xm6.nsg13_lv_pmos[vds] - @n.xdut.xm6.nsg13_lv_pmos[vdss])
let margin_in_mv = min(margin_in1, margin_in2)
let margin_casc_mv = min(margin_casc1, margin_casc2)
let margin_load_mv = min(margin_load1, margin_load2)
let supply_ua = -1e6*i(vdd)
let out_cm_mv = 500*(v(outp) + v(outn))
let out_offset_mv = 1000*(v(outp) - v(outn))
let stage1_out_mv = 500*(v(xdut.fp) + v(xdut.fn))
let stage2_vgs_mv = 1000*@n.xdut.xm7.nsg13_lv_nmos[vgs]
echo "supply_ua = $&supply_ua"
echo "out_cm_mv = $&out_cm_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "stage1_out_mv = $&stage1_out_mv"
echo "stage2_vgs_mv = $&stage2_vgs_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_in_mv = $&margin_in_mv"
echo "margin_casc_mv = $&margin_casc_mv"
echo "margin_load_mv = $&margin_load_mv"

* differential gain at 1 Hz, far below the first pole and far above the servo
ac dec 10 0.1 100meg
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find gain at=1
.endc
.end
