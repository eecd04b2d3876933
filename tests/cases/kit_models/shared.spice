* =============================================================================
* shared.spice             file included twice by kit_models_nested
* =============================================================================

.param shared = 4
.subckt kit_models_shared a b
r1 a b 1k
.ends kit_models_shared
