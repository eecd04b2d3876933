# =============================================================================
# pnp_array_magic.tcl      pnp array cells drawn in Magic
# =============================================================================

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

source [file join $here magic_common.tcl]

if {[catch {
    package require crescent

    # scratch folder outside the repository
    set scratch [scratch_folder]
    set crescent::outdir $scratch
    cd $scratch

    # -------------------------------------------------------------------------
    # Both kit units and a wider spacing
    # -------------------------------------------------------------------------
    foreach shape {{} {unit 0.68} {unit 3.40 spacing 2.5}} {
        set parameters [crescent::pnp_array_check $shape]
        set cell [crescent::pnp_array_draw $shape]
        expect "$cell is named from its parameters" \
            {$cell eq [crescent::pnp_array_name $parameters]}

        load $cell -silent
        set names [lmap index {1 2 3 4} {port $index name}]
        expect "$cell has ports E1 E8 B C in that order ($names)" \
            {$names eq {E1 E8 B C}}

        set size [dict get [crescent::pnp_array_geometry $parameters] size]
        set box [crescent::bounds $cell]
        expect "$cell spans the collector ring ($box)" \
            {abs([lindex $box 2] - $size) < 1e-6 && abs([lindex $box 3] - $size) < 1e-6}
    }

    # -------------------------------------------------------------------------
    # A repeated parameter set is placed, not drawn again
    # -------------------------------------------------------------------------
    set again [crescent::pnp_array_draw {unit 3.4}]
    expect "a second draw returns the same cell" {$again eq "crescent_pnp_u3p4"}

    file delete -force $scratch
} message]} {
    puts "crescent-test: FAIL $message"
    lappend failures $message
}

finish
