# =============================================================================
# build.tcl                test instances of the primitive library
# =============================================================================
# Run from the repository root in Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc primitives/build.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# A Tcl error leaves Magic waiting at its prompt with exit status 0, so every
# step runs under catch and a failure exits with status 1.
if {[catch {
    package require crescent
    set crescent::outdir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $gds_dir

    # -------------------------------------------------------------------------
    # Test instances
    # -------------------------------------------------------------------------
    set nfet [crescent::mos_draw {device nfet_01v8 w 5 nf 8 l 0.15}]
    set pfet [crescent::mos_draw {device pfet_01v8 w 5 nf 8 l 0.15}]
    set ring [crescent::guard_ring_draw [list cell $nfet]]
    set mim  [crescent::mim_array_draw {rows 3 columns 3 w 10 l 10}]
    set cells [list $nfet $pfet $ring $mim]

    # spirals near the LNA's Ls, Lg and Ld
    foreach shape {
        {turns 2 diameter 160 width 10 spacing 2}
        {turns 3 diameter 250 width 10 spacing 2}
        {turns 4 diameter 230 width 8  spacing 2}
    } {
        lappend cells [crescent::spiral_draw $shape]
    }

    # -------------------------------------------------------------------------
    # GDS, one file a cell
    # -------------------------------------------------------------------------
    foreach cell $cells {
        load $cell -silent
        gds write [file join $gds_dir $cell.gds]
    }

    set list_file [open [file join $root build primitives.cells] w]
    puts $list_file [join $cells \n]
    close $list_file
} message]} {
    puts stderr "build.tcl: $message"
    exit 1
}
puts "build.tcl: [llength $cells] cells written"
exit 0
