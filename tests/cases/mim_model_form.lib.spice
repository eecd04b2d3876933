* =============================================================================
* mim_model_form.lib.spice     MiM subcircuit of an unknown form
* =============================================================================

.lib tt
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = 1.5e-07
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
+ w=1 l=1
.param carea = {sw_cap_mim_ca*w*l}
c1 c0 c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
.endl tt
