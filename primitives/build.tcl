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

    # comparator preamp pair
    lappend cells [crescent::diff_pair_draw {device pfet_01v8_lvt w 4 l 0.5 nf 4}]

    # res_xhigh_po serpentine of about 20 kohm, as the LNA's bias isolation
    lappend cells [crescent::xres_serpentine_draw {width 0.69 length 2.115 segments 3}]

    # pnp_05v5 array, one unit against eight
    lappend cells [crescent::pnp_array_draw {unit 3.40}]

    # cascode mirrors 1:4, nfet and pfet
    foreach device {nfet_01v8 pfet_01v8} {
        lappend cells [crescent::cascode_mirror_draw [list device $device ratio 4 w 2 nf 2 l 2 lc 0.5]]
    }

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
