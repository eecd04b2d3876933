# =============================================================================
# pkgIndex.tcl             package index for crescent
# =============================================================================

package ifneeded crescent 0.1 [list source [file join $dir crescent.tcl]]
