* =============================================================================
* xres_serpentine_model_no_device.lib.spice   parameters without the device
* =============================================================================

.lib tt
.param MC_MM_SWITCH=0
.param sw_sky130_fd_pr__res_xhigh_po_rs = 1000.0
.param sw_poly_head_res = 1.2
.param sw_polycd = 0.0
.endl tt
