* =============================================================================
* xres_serpentine_model_garbled.lib.spice   sheet resistance cut short
* =============================================================================

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param mismatch_factor=1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*}
.param sw_poly_head_res = 1.2
.param sw_polycd = 0.0
.include xres_serpentine_model_good_devices.spice
.endl tt
