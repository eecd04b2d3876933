* =============================================================================
* first.spice              first include level of kit_models_nested
* =============================================================================

.param order = 1
.param first = 1
.param quoted = 'first+1'
.include deeper/second.spice
.include shared.spice
.model kit_models_sheet r rsh = {first*0.5} tc1 = 0.0
