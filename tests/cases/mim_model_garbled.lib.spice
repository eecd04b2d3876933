* =============================================================================
* mim_model_garbled.lib.spice  MiM library with an unreadable area coefficient
* =============================================================================

.lib tt
.param corner_factor=1
.param sw_cap_mim_ca = {2e-15+corner_factor*}
.param sw_cap_mim_dw = 1.5e-07
.include mim_model_good_subckt.spice
.endl tt
