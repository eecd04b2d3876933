* =============================================================================
* pnp_array_three_ports.spice   pnp array netlist without the C port
* =============================================================================

.subckt crescent_pnp_u3p4 E1 E8 B
XQ1 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 0 B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 0 B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
