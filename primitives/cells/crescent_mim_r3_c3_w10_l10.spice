* =============================================================================
* crescent_mim_r3_c3_w10_l10.spice    LVS schematic of the MiM array test cell
* =============================================================================
* Nine 10 um by 10 um units in parallel, top plate first.

.subckt crescent_mim_r3_c3_w10_l10 top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
