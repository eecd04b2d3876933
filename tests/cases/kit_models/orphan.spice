* =============================================================================
* orphan.spice             a continuation line that continues nothing
* =============================================================================

+ orphan = 1
