* =============================================================================
* kit_models_nested.lib.spice  three levels of includes and a file included twice
* =============================================================================

.lib tt
.param order = 0
.include kit_models/first.spice
.include "kit_models/shared.spice"
.param total = {order+first+second+third+shared}
.endl tt

.lib redefined
.include kit_models/shared.spice
.param shared = 5
.inc kit_models/shared.spice
.endl redefined
