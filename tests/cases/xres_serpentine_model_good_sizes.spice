* =============================================================================
* xres_serpentine_model_good_sizes.spice   sized devices of the known library
* =============================================================================
* The 0.35 um device places the generic one at the wrong width on purpose.

.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p69

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
