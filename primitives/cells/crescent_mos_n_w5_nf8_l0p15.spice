* =============================================================================
* crescent_mos_n_w5_nf8_l0p15.spice   LVS schematic of the nfet test cell
* =============================================================================
* The end dummies are tied to B, so LVS drops them as shorted devices.

.subckt crescent_mos_n_w5_nf8_l0p15 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8
.ends
