# =============================================================================
# pkgIndex.tcl             package index for crescent_netlist
# =============================================================================

package ifneeded crescent_netlist 0.1 [list source [file join $dir spiral_netlist.tcl]]
package ifneeded crescent_pex 0.1 [list source [file join $dir pex.tcl]]
