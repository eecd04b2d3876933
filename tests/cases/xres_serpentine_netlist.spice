* =============================================================================
* xres_serpentine_netlist.spice   the test cell as three bare kit segments
* =============================================================================

.subckt crescent_xres_w0p69_l2p115_n3 P N
XR1 P  n1 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115
XR2 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115
XR3 n2 N  0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115
.ends
