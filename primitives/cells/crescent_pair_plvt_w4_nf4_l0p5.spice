* =============================================================================
* crescent_pair_plvt_w4_nf4_l0p5.spice   LVS schematic of the lvt pair test cell
* =============================================================================
* The end dummies are tied to B, so LVS drops them as shorted devices.

.subckt crescent_pair_plvt_w4_nf4_l0p5 DA DB GA GB S B
XA DA GA S B sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4
XB DB GB S B sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4
.ends
