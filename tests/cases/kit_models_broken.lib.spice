* =============================================================================
* kit_models_broken.lib.spice  a missing include, an include loop, no .endl
* =============================================================================

.lib missing
.include kit_models/no_such_file.spice
.endl missing

.lib loop
.include kit_models/loop_first.spice
.endl loop

.lib unended
.param order = 0
