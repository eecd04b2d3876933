* =============================================================================
* third.spice              third include level of kit_models_nested
* =============================================================================

.param order = 3
.param third = 3
.subckt kit_models_divider top bottom
r1 top middle 1k
r2 middle bottom 1k
.ends kit_models_divider
