* =============================================================================
* crescent_pnp_u3p4.spice    LVS schematic of the pnp array test cell
* =============================================================================
* Common-centroid 3 by 3 array: the centre unit on E1, the eight around it on
* E8, shared base and substrate collector.

.subckt crescent_pnp_u3p4 E1 E8 B C
XQ1 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
