* =============================================================================
* lna.spice                schematic of the 2.4 GHz cascode LNA
* =============================================================================
* The values follow lna/sizing.out, and tests/lna_schematic.test holds them to
* it. Each spiral is its res_generic_m5 at the width and rm5 length that
* Magic extracts; the benches add its inductance and the rest of its series
* R from lna/spirals.list.

.include "bias.spice"

.subckt lna rfin rfout vdd vss

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

.param m1_finger   = 5
.param m1_length   = 0.15
.param m1_fingers  = 100
.param lg_width    = 10
.param lg_length   = 1831.99
.param ls_width    = 10
.param ls_length   = 682.54
.param ld_width    = 10
.param ld_length   = 1543.68
.param cin_unit    = 10
.param cin_units   = 20
.param cadd_unit   = 20.42
.param cout_unit   = 16.66
.param rbias_seg   = 2.115
.param cdec_unit   = 20
.param cdec_units  = 16
.param rstab_length = 1

* -----------------------------------------------------------------------------
* Input: DC block, gate spiral, augmented input device, degeneration
* -----------------------------------------------------------------------------

xcin    rfin  n_in  sky130_fd_pr__cap_mim_m3_1   w={cin_unit}  l={cin_unit}  m={cin_units}
rlg     n_in  g1    sky130_fd_pr__res_generic_m5 w={lg_width}  l={lg_length}
xm1     x1    g1    s1    vss  sky130_fd_pr__nfet_01v8 w={m1_finger} l={m1_length} m={m1_fingers}
xcadd   g1    s1    sky130_fd_pr__cap_mim_m3_1   w={cadd_unit} l={cadd_unit}
rls     s1    vss   sky130_fd_pr__res_generic_m5 w={ls_width}  l={ls_length}

* -----------------------------------------------------------------------------
* Cascode, load and output match
* -----------------------------------------------------------------------------

xm2     d2    vcas  x1    vss  sky130_fd_pr__nfet_01v8 w={m1_finger} l={m1_length} m={m1_fingers}
rld     vdd   d2    sky130_fd_pr__res_generic_m5 w={ld_width}  l={ld_length}
xcout   d2    rfout sky130_fd_pr__cap_mim_m3_1   w={cout_unit} l={cout_unit}

* M2's drain-to-source metal C in the drawn rows turns the output's
* conductance negative above about 3.5 GHz. The shunt resistor's loss keeps K
* above 1 there for about 0.5 dB of S21.
xrstab  rfout vss   vss  sky130_fd_pr__res_xhigh_po_2p85 l={rstab_length}

* -----------------------------------------------------------------------------
* Bias: reference, gate feed of about 20 kohm, supply decoupling
* -----------------------------------------------------------------------------

xbias   vdd   vss   vb1   vcas  lna_bias
xrb1    vb1   rb1   vss   sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xrb2    rb1   rb2   vss   sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xrb3    rb2   g1    vss   sky130_fd_pr__res_xhigh_po_0p69 l={rbias_seg}
xcdec   vdd   vss   sky130_fd_pr__cap_mim_m3_1   w={cdec_unit} l={cdec_unit} m={cdec_units}

.ends lna
