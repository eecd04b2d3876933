* =============================================================================
* mim_model_good.lib.spice    MiM model library with known coefficients
* =============================================================================

.lib ss
.param corner_factor=5
.include mim_model_missing_on_purpose.spice
.endl ss

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include mim_model_good_params.spice
.include mim_model_good_subckt.spice
.endl tt
