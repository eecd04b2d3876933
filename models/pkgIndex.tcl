# =============================================================================
# pkgIndex.tcl             package index for crescent_models
# =============================================================================

package ifneeded crescent_models 0.1 [list source [file join $dir crescent_models.tcl]]
