* =============================================================================
* mim_model_good_params.spice  MiM coefficients of the known-value library
* =============================================================================

.param sw_cap_mim_ca = {1.5e-15+corner_factor*1e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {2e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
