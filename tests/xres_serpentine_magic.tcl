# =============================================================================
# xres_serpentine_magic.tcl   serpentine cells drawn in Magic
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
    # Test instance, the narrowest and widest devices, odd and even counts
    # -------------------------------------------------------------------------
    set shapes {
        {width 0.69 length 2.115 segments 3}
        {width 0.35 length 0.51 segments 4}
        {width 5.73 length 3 segments 1}
    }
    foreach shape $shapes {
        set parameters [crescent::xres_serpentine_check $shape]
        set cell [crescent::xres_serpentine_draw $shape]
        expect "$cell is named from its parameters" \
            {$cell eq [crescent::xres_serpentine_name $parameters]}

        load $cell -silent
        set names [lmap index {1 2} {port $index name}]
        expect "$cell has ports P and N in that order ($names)" {$names eq {P N}}

        set geometry [crescent::xres_serpentine_geometry $parameters]
        set outline [list 0.0 0.0 \
            [expr {[dict get $parameters segments] * [dict get $geometry pitch] - [crescent::tech::rule xres_space]}] \
            [dict get $geometry height]]
        set drawn [crescent::bounds $cell]
        set same [expr {[llength $drawn] == 4}]
        foreach a $drawn b $outline {
            if {$same && abs($a - $b) > 1e-6} { set same 0 }
        }
        expect "$cell spans its segments and contacts ($drawn)" {$same}
    }

    # -------------------------------------------------------------------------
    # A repeated parameter set is placed, not drawn again
    # -------------------------------------------------------------------------
    set again [crescent::xres_serpentine_draw {width 0.69 length 2.115 segments 3}]
    expect "a second draw returns the same cell" {$again eq "crescent_xres_w0p69_l2p115_n3"}

    file delete -force $scratch
} message]} {
    puts "crescent-test: FAIL $message"
    lappend failures $message
}

finish
