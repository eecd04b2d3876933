* =============================================================================
* loop_first.spice         first file of an include loop
* =============================================================================

.param looped = 1
.include loop_second.spice
