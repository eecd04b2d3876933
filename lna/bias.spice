* =============================================================================
* bias.spice               Vbe/R bias network of the LNA
* =============================================================================
* Each mos line is one row that the mos primitive can draw within its tap
* reach, so the wide devices are split into rows of eight fingers.

.subckt lna_bias vdd vss vb1 vcas

* -----------------------------------------------------------------------------
* Vbe/R core
* -----------------------------------------------------------------------------
* The pair's sources sit at Veb, so body effect lifts the core node to about
* 1.51 V at ss, 1.62 V and -40 degC. Keep the pfets low-threshold and wide and
* the pnp at nine units, or the core stops regulating there.

* pnp array, all nine units in parallel
xq1     vss      vss      emitter  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=9

* matched nfet pair
xmn1_1  core     core     emitter  vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn1_2  core     core     emitter  vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn1_3  core     core     emitter  vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn1_4  core     core     emitter  vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn2_1  pgate    core     rtop     vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn2_2  pgate    core     rtop     vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn2_3  pgate    core     rtop     vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8
xmn2_4  pgate    core     rtop     vss  sky130_fd_pr__nfet_01v8     w=5    l=1    m=8

* core resistor, about 135 kohm
xr1     rtop     r1       vss           sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr2     r1       r2       vss           sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr3     r2       r3       vss           sky130_fd_pr__res_xhigh_po_0p69 l=10.685
xr4     r3       vss      vss           sky130_fd_pr__res_xhigh_po_0p69 l=10.685

* pfet mirror
xmp1    core     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=4
xmp2    pgate    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=4

* -----------------------------------------------------------------------------
* Mirror reference branch
* -----------------------------------------------------------------------------
* xmr has M1's finger and 1/50 of its fingers, but M1's source sits about
* 11 mV up on the DC resistance of Ls, so M1 carries about 41 times xmr's
* current. The cascode xmc has twice M2's finger density, which lowers its Vgs
* by about what DIBL takes off M2's with M2's drain at vdd, so the tail sits
* within about 40 mV of M1's drain. The drop across xrcas sets both near 0.4 V.

xmp3_1  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_2  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_3  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_4  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_5  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_6  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_7  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_8  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_9  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xrcas   vcas     vb1      vss           sky130_fd_pr__res_xhigh_po_0p69 l=1.600
xmc     vb1      vcas     tail     vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15 m=4
xmr     tail     vb1      vss      vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15 m=2

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

xcb1    vb1      vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
xccas   vcas     vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=16

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Until vcas rises, the long pull-up holds start high and the injector pulls
* the pfet gates down. Once running, the pull-up is below threshold and the
* core node holds start at vss, so the branch draws only leakage.

xmsu_1  pull1    vcas     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_2  pull2    vcas     pull1    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_3  pull3    vcas     pull2    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_4  start    vcas     pull3    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsd    start    core     vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=1
xmsi    pgate    start    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4

.ends lna_bias
