* Netlist that signoff sim gave the rf bench for the header
* lna_false_op_header.spice (commit 74aec56).
* The cells of bench rf
* lna
.subckt lna_bias vdd vss vb1 vcas
xq1 vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m=9
xmn1_1 core core emitter vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn1_2 core core emitter vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn1_3 core core emitter vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn1_4 core core emitter vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn2_1 pgate core rtop vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn2_2 pgate core rtop vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn2_3 pgate core rtop vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xmn2_4 pgate core rtop vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
xr1 rtop r1 vss sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr4 r3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xmp1 core pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=4
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=4
xmp3_1 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_2 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_3 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_4 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_5 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_6 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_7 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xmp3_8 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
xrcas vcas vb1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.600
xmc vb1 vcas tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
xmr tail vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=16
xmsu_1 pull1 vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xmsu_2 pull2 vcas pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xmsu_3 pull3 vcas pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xmsu_4 start vcas pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xmsd start core vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmsi pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
.ends lna_bias

.subckt lna rfin rfout vdd vss
.param m1_finger   = 5
.param m1_length   = 0.15
.param m1_fingers  = 100
.param lg_width    = 10
.param lg_length   = 2121.51
.param ls_width    = 10
.param ls_length   = 876.39
.param ld_width    = 10
.param ld_length   = 2171.22
.param cin_unit    = 10
.param cin_units   = 20
.param cadd_unit   = 13.56
.param cout_unit   = 11.74
.param rbias_seg   = 2.115
.param cdec_unit   = 20
.param cdec_units  = 16
xcin rfin n_in sky130_fd_pr__cap_mim_m3_1 w={cin_unit} l={cin_unit} m={cin_units}
rlg n_in g1 sky130_fd_pr__res_generic_m5 w={lg_width} l={lg_length}
xm1 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 w={m1_finger} l={m1_length} m={m1_fingers}
xcadd g1 s1 sky130_fd_pr__cap_mim_m3_1 w={cadd_unit} l={cadd_unit}
rls s1 vss sky130_fd_pr__res_generic_m5 w={ls_width} l={ls_length}
xm2 d2 vcas x1 vss sky130_fd_pr__nfet_01v8 w={m1_finger} l={m1_length} m={m1_fingers}
rld vdd d2 sky130_fd_pr__res_generic_m5 w={ld_width} l={ld_length}
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w={cout_unit} l={cout_unit}
xbias vdd vss vb1 vcas lna_bias
xrb1 vb1 rb1 vss sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xrb3 rb2 g1 vss sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xcdec vdd vss sky130_fd_pr__cap_mim_m3_1 w={cdec_unit} l={cdec_unit} m={cdec_units}
.ends lna
