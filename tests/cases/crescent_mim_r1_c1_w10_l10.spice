* =============================================================================
* crescent_mim_r1_c1_w10_l10.spice    one-unit MiM netlist without parasitics
* =============================================================================

.subckt crescent_mim_r1_c1_w10_l10 top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
