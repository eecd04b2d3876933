* =============================================================================
* pnp_array_cell.spice     kit devices of the pnp array, no parasitics
* =============================================================================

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
