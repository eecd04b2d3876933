* =============================================================================
* crescent_xres_w0p69_l2p115_n3.spice   LVS schematic of the xres test cell
* =============================================================================
* About 20 kohm. Three res_xhigh_po segments in series, each l = 2.115 um
* between its contact slot edges. The substrate terminal is the cell's
* substrate, which has no port.

.subckt crescent_xres_w0p69_l2p115_n3 P N
XR1 P  n1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=2.115
XR2 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 l=2.115
XR3 n2 N  SUB sky130_fd_pr__res_xhigh_po_0p69 l=2.115
.ends
