ota1 dc gain and first-stage headroom

vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmr 0 {vcm}
rcm vcmr vcm 50
ccm vcm 0 1n
ibias vdd ibias 1u

* dc servo and ac drive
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
let idd = -i(vdd)
let ocm = (v(outp) + v(outn))/2
let ofs = v(outp) - v(outn)
let vfp = v(xdut.fp)
let vxp = v(xdut.xp)
let vtail = v(xdut.tail)
let vcasc = v(xdut.vcasc)
echo "supply_ua = $&idd" 
let m_tail = 1000*(@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let m_in1 = 1000*(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let m_in2 = 1000*(@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
let m_c1 = 1000*(@n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss])
let m_c2 = 1000*(@n.xdut.xm4.nsg13_lv_nmos[vds] - @n.xdut.xm4.nsg13_lv_nmos[vdss])
let m_l1 = 1000*(@n.xdut.xm5.nsg13_lv_pmos[vds] - @n.xdut.xm5.nsg13_lv_pmos[vdss])
let m_l2 = 1000*(@n.xdut.xm6.nsg13_lv_pmos[vds] - @n.xdut.xm6.nsg13_lv_pmos[vdss])
show n.xdut.xmb0.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmbn.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmbc.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmbp.nsg13_lv_pmos : vds vgs vdss ids gm gds
show n.xdut.xmrp.nsg13_lv_pmos : vds vgs vdss ids gm gds
show n.xdut.xmrc.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmrr.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmt.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm1.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm2.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm3.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm4.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm5.nsg13_lv_pmos : vds vgs vdss ids gm gds
show n.xdut.xm6.nsg13_lv_pmos : vds vgs vdss ids gm gds
show n.xdut.xmct.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xms1.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xms2.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmr1.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xmr2.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm7.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm8.nsg13_lv_nmos : vds vgs vdss ids gm gds
show n.xdut.xm9.nsg13_lv_pmos : vds vgs vdss ids gm gds
show n.xdut.xm10.nsg13_lv_pmos : vds vgs vdss ids gm gds
print ocm ofs vfp vxp vtail vcasc m_tail m_in1 m_in2 m_c1 m_c2 m_l1 m_l2
ac dec 10 0.1 100meg
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find gain at=1
.endc
.end
