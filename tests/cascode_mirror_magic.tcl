# =============================================================================
# cascode_mirror_magic.tcl cascode mirror cells drawn in Magic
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
    # Ports and unit cells
    # -------------------------------------------------------------------------
    # M1 and M3 take the middle column and every column holds one unit of
    # each row, so each unit cell is placed ratio + 1 times.
    foreach {shape instances} {
        {device nfet_01v8 ratio 4 w 2 nf 2 l 2 lc 0.5}
            {m1 m2_0 m2_1 m2_3 m2_4 m3 m4_0 m4_1 m4_3 m4_4}
        {device pfet_01v8 ratio 4 w 2 nf 2 l 2 lc 0.5}
            {m1 m2_0 m2_1 m2_3 m2_4 m3 m4_0 m4_1 m4_3 m4_4}
        {device nfet_01v8 ratio 3 w 0.42 nf 1 l 0.5 lc 1}
            {m1 m2_0 m2_2 m2_3 m3 m4_0 m4_2 m4_3}
        {device pfet_01v8 ratio 1 w 1 nf 3 l 0.15 lc 0.15}
            {m1 m2_1 m3 m4_1}
    } {
        set parameters [crescent::cascode_mirror_check $shape]
        set cell [crescent::cascode_mirror_draw $shape]
        expect "$cell is named from its parameters" \
            {$cell eq [crescent::cascode_mirror_name $parameters]}

        load $cell -silent
        set names [lmap index {1 2 3 4 5} {port $index name}]
        expect "$cell has ports IN OUT VC S B in that order ($names)" \
            {$names eq {IN OUT VC S B}}

        set units [dict values [crescent::cascode_mirror_units $parameters]]
        set expected [lsort -unique [lmap unit $units {crescent::mos_name [crescent::mos_check $unit]}]]
        set children [lsort [cellname list children $cell]]
        expect "$cell holds the unit cells $expected ($children)" {$children eq $expected}

        select top cell
        set placed [lsort [instance list children]]
        select clear
        expect "$cell places one unit of each row in every column ($placed)" {$placed eq $instances}
    }

    # -------------------------------------------------------------------------
    # A repeated parameter set is placed, not drawn again
    # -------------------------------------------------------------------------
    set again [crescent::cascode_mirror_draw {device nfet_01v8 ratio 4 w 2 nf 2 l 2 lc 0.5}]
    expect "a second draw returns the same cell" {$again eq "crescent_mirror_n_r4_w2_nf2_l2_lc0p5"}

    file delete -force $scratch
} message]} {
    puts "crescent-test: FAIL $message"
    lappend failures $message
}

finish
