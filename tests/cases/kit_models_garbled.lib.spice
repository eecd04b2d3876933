* =============================================================================
* kit_models_garbled.lib.spice  sections with lines that cannot be read
* =============================================================================

.lib unsplit
.param good = 1
.param = 4
.endl unsplit

.lib value
.param good = 1
.param width = {2q}
.endl value

.lib include
.param good = 1
.include
.endl include

.lib unclosed
.subckt kit_models_open a b
r1 a b 1k
.endl unclosed

.lib nested
.lib kit_models_nested.lib.spice tt
.endl nested

.lib orphan
.include kit_models/orphan.spice
.endl orphan

.lib model
.model kit_models_untyped
.endl model
