* =============================================================================
* pair_header.spice        supply of the pair bench stand-in runs
* =============================================================================

.param vdd=1.8
