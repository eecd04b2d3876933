* =============================================================================
* xres_serpentine_model_form.lib.spice   body of another form
* =============================================================================

.lib tt
.param MC_MM_SWITCH=0
.param sw_sky130_fd_pr__res_xhigh_po_rs = 1000.0
.param sw_poly_head_res = 1.2
.param sw_polycd = 0.0
.include xres_serpentine_model_good_sizes.spice

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 w=1 l=1
.param leff = {l-0.1} weff = {w-0.05+2*sw_polycd}
+ rhead0 = {100.0/(weff+1.0)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/weff}
rend1 r0 t1 {rhead0}
rend2 t2 r1 {rhead0}
rbody t1 t2 {rbody0}
.ends sky130_fd_pr__res_xhigh_po
.endl tt
