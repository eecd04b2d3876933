# =============================================================================
# write_gds.tcl            GDS of the LNA from its saved cells
# =============================================================================
# Run from the repository root in Magic, after lna/layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lna/write_gds.tcl
#
# Magic 8.3.629 writes the URPM implant (79/20) of a res_xhigh_po cell only
# the first time that it writes the cell in a session; later writes drop it
# and the resistor extracts as res_generic_po. The GDS is therefore written
# once, in a session of its own.

set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set gds_dir [file join $root build gds]
    file mkdir $gds_dir
    cd [file join $root build mag]
    load lna -silent
    gds write [file join $gds_dir lna.gds]
} message]} {
    puts stderr "write_gds.tcl: $message"
    exit 1
}
puts "write_gds.tcl: build/gds/lna.gds written"
exit 0
