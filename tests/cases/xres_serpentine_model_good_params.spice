* =============================================================================
* xres_serpentine_model_good_params.spice   parameters of the known library
* =============================================================================

.param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = {1.2+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_polycd = {0.0+corner_factor*0.0}
.param sw_rl1 = 10.0
.param sw_rl1_dw = 0.0
.param
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  comment that must end here
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  and here
