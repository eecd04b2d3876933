* =============================================================================
* beta_multiplier.spice    beta multiplier rival of the LNA bias
* =============================================================================
* The mirror reference branch, decoupling and start-up are those of lna_bias,
* so only the core differs.

.subckt lna_bias_beta vdd vss vb1 vcas

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------

* nfet pair, 1:4
xmn1    core     core     vss      vss  sky130_fd_pr__nfet_01v8     w=1    l=4    m=1
xmn2    pgate    core     rtop     vss  sky130_fd_pr__nfet_01v8     w=1    l=4    m=4

* source resistor, about 38 kohm
* Its length sets M1 to the current that lna_bias gives at tt, 27 degC and
* 1.80 V, so that both references are compared at the same point.
xr1     rtop     r1       vss           sky130_fd_pr__res_xhigh_po_0p69 l=6.015
xr2     r1       vss      vss           sky130_fd_pr__res_xhigh_po_0p69 l=6.015

* pfet mirror
xmp1    core     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=4
xmp2    pgate    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=4

* -----------------------------------------------------------------------------
* Mirror reference branch
* -----------------------------------------------------------------------------

xmp3_1  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_2  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_3  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_4  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_5  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_6  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_7  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
xmp3_8  vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=2    m=8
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

xmsu_1  pull1    vcas     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_2  pull2    vcas     pull1    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_3  pull3    vcas     pull2    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsu_4  start    vcas     pull3    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5
xmsd    start    core     vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5
xmsi    pgate    start    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4

.ends lna_bias_beta
