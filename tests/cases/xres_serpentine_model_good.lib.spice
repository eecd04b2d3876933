* =============================================================================
* xres_serpentine_model_good.lib.spice   resistor library with known values
* =============================================================================
* The tt section reaches the device models through two levels of includes.
* The ss section includes a missing file, which must not be read.

.lib ss
.include xres_serpentine_model_missing_on_purpose.spice
.endl ss

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option scale=1.0u
.include xres_serpentine_model_good_params.spice
.include xres_serpentine_model_good_devices.spice
.endl tt
