* =============================================================================
* second.spice             second include level of kit_models_nested
* =============================================================================

.include ../third.spice
.param order = 2
.param second = 2
