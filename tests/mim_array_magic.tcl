# =============================================================================
# mim_array_magic.tcl      MiM array cells drawn in Magic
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
    # Test instance and the kit's unit limits
    # -------------------------------------------------------------------------
    set shapes {
        {rows 3 columns 3 w 10 l 10}
        {rows 1 columns 1 w 2 l 2}
        {rows 1 columns 2 w 30 l 2 cover 100}
        {rows 2 columns 1 w 2 l 30 cover 1}
    }
    foreach shape $shapes {
        set parameters [crescent::mim_array_check $shape]
        set cell [crescent::mim_array_draw $shape]
        expect "$cell is named from its parameters" \
            {$cell eq [crescent::mim_array_name $parameters]}

        load $cell -silent
        set names [lmap index {1 2} {port $index name}]
        expect "$cell has ports top and bottom in that order ($names)" \
            {$names eq {top bottom}}
    }

    # -------------------------------------------------------------------------
    # A repeated parameter set is placed, not drawn again
    # -------------------------------------------------------------------------
    set again [crescent::mim_array_draw {rows 3 columns 3 w 10 l 10}]
    expect "a second draw returns the same cell" {$again eq "crescent_mim_r3_c3_w10_l10"}

    file delete -force $scratch
} message]} {
    puts "crescent-test: FAIL $message"
    lappend failures $message
}

finish
