* capacitor arrays of the switched-capacitor blocks, parser case

.subckt resonator1 inp inn y2p y2n sp sn outp outn
xcs_p inp sp cap_cmim w=8u l=8u m=10
xcs_n inn sn cap_cmim w=8u l=8u m=9
xcg_p y2p sp cap_cmim w=1.655u l=1.865u
xcg_n y2n sn cap_cmim w = 1.655e-6 l = 1.865e-6
xcra_p sp ap cap_cmim w=8u l=8u m=23
xcra_n sn an cap_cmim w=8u l=8u m=23
xcrb_p sp bp cap_cmim w=8u
+ l=8u m=23
xcrb_n sn bn cap_cmim w=8u l=8u m=23 $ pair b
xcdummy_1 vss vss cap_cmim w=8u l=8u
cw_sp sp 0 20f ; wire estimate
.ends resonator1

.subckt resonator2 inp inn sp sn outp outn
xcs_p_1 inp sp cap_cmim w=8u l=8u
xcs_p_2 inp sp cap_cmim w=8u l=8u
xcs_p_3 inp sp cap_cmim w=8u l=8u
xcs_n inn sn cap_cmim w=8u l=8u m=3
xcra_p sp ap cap_cmim w=8u l=8u m=5
xcra_n sn an cap_cmim w=8u l=8u m=5
xcrb_p sp bp cap_cmim w=8u l=8u m=5
xcrb_n sn bn cap_cmim w=8u l=8u m=5
.ends resonator2

.subckt summer u y1 y2 top
xcu_p u top cap_cmim w=8.01u l=8.215u
xcu_n u top cap_cmim w=8.01u l=8.215u
xc1_p y1 top cap_cmim w=11.145u l=11.345u
xc1_n y1 top cap_cmim w=11.145u l=11.345u
xc2_p y2 top cap_cmim w=7.805u l=7.86u
XC2_N y2 top cap_cmim W=7.805U L=7.86U
.ends summer
