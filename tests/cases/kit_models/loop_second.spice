* =============================================================================
* loop_second.spice        second file of an include loop
* =============================================================================

.include loop_first.spice
