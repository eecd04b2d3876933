* =============================================================================
* mim_model_no_dw.lib.spice    MiM library without its size offset
* =============================================================================

.lib tt
.param sw_cap_mim_ca = 2e-15
.include mim_model_good_subckt.spice
.endl tt
