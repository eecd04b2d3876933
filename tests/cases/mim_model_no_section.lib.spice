* =============================================================================
* mim_model_no_section.lib.spice  MiM library without a tt section
* =============================================================================

.lib ss
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = 1.5e-07
.include mim_model_good_subckt.spice
.endl ss
