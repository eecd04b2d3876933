# =============================================================================
# diff_pair.tcl            interdigitated differential pair primitive
# =============================================================================

proc crescent::diff_pair_defaults {} {
    return [dict create \
        device   nfet_01v8 \
        w        2.0       \
        l        0.15      \
        nf       4         \
        strap    0.5       \
    ]
}

# The source strap on met3 must hold a via2 column with its enclosure.
proc crescent::diff_pair_min_strap {} {
    set via2 [expr {[tech::rule via2] + 2 * [tech::rule m3_enc_via2]}]
    return [snap_up [expr {max([tech::rule m2_width], [tech::rule m3_width], $via2)}]]
}

proc crescent::diff_pair_check {parameters} {
    set parameters [params diff_pair $parameters]
    set device [require_known diff_pair device [dict get $parameters device] devices device]

    # sizes, with the strap bound of mos rows
    foreach {key minimum maximum} [list \
        w     [dict get $device wmin]   [dict get $device wmax] \
        l     [dict get $device lmin]   [dict get $device lmax] \
        strap [diff_pair_min_strap]     [dict get [mos_maxima] strap]] {
        set value [dict get $parameters $key]
        require_at_least diff_pair $key $value $minimum
        require_at_most  diff_pair $key $value $maximum
        require_on_grid  diff_pair $key $value
    }

    require_integer  diff_pair nf [dict get $parameters nf]
    require_at_least diff_pair nf [dict get $parameters nf] 4
    if {[dict get $parameters nf] % 4} {
        error "crescent: diff_pair parameter nf = [dict get $parameters nf] must be a multiple of 4, because each device takes two finger pairs of every ABBA group"
    }
    mos_require_reach diff_pair nf [dict get $parameters nf] [diff_pair_max_fingers $parameters] \
        l [dict get $parameters l]
    return $parameters
}

# The most fingers a device (a multiple of 4) whose row of 2 nf fingers
# keeps its centre within the latch-up reach of the end taps.
proc crescent::diff_pair_max_fingers {parameters} {
    return [reach_fingers diff_pair_geometry $parameters 4]
}

proc crescent::diff_pair_name {parameters} {
    set device [tech::device [dict get $parameters device]]
    set name "crescent_pair_[dict get $device short]"
    append name "_w[size_tag [dict get $parameters w]]"
    append name "_nf[dict get $parameters nf]"
    append name "_l[size_tag [dict get $parameters l]]"
    if {[dict get $parameters strap] != [dict get [diff_pair_defaults] strap]} {
        append name "_s[size_tag [dict get $parameters strap]]"
    }
    return $name
}

# -----------------------------------------------------------------------------
# Finger assignment
# -----------------------------------------------------------------------------
# The row holds 2 nf fingers between 2 nf + 1 stripes. Finger j lies between
# stripes j and j + 1, and fingers 2p and 2p + 1 form pair p, which shares
# the drain stripe between them. Pairs run A B B A, so stripes run S, D_A, S,
# D_B, S, D_B, S, D_A, S, ... Every drain stripe is an inner one and both row
# ends are S, so both devices have nf / 2 drain stripes of one shape.

proc crescent::diff_pair_owner {pair} {
    return [expr {$pair % 4 in {0 3} ? "A" : "B"}]
}

proc crescent::diff_pair_pattern {nf} {
    set stripes {}
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        if {$k % 2} {
            lappend stripes D[diff_pair_owner [expr {$k / 2}]]
        } else {
            lappend stripes S
        }
    }
    set fingers {}
    for {set j 0} {$j < 2 * $nf} {incr j} {
        lappend fingers [diff_pair_owner [expr {$j / 2}]]
    }
    return [dict create stripes $stripes fingers $fingers]
}

# The whole row as mos parameters, so that the mos geometry, ends and taps
# are shared.
proc crescent::diff_pair_row {parameters} {
    return [dict create \
        device  [dict get $parameters device] \
        w       [dict get $parameters w]      \
        l       [dict get $parameters l]      \
        nf      [expr {2 * [dict get $parameters nf]}] \
        dummies 1                             \
        tap     1                             \
        strap   [dict get $parameters strap]  \
    ]
}

# The mos geometry of the whole row with the two end stripes cut down to one
# contact column each. An end S stripe serves one finger and an inner stripe
# two, so every contact column serves one finger.
proc crescent::diff_pair_geometry {parameters} {
    set geometry [mos_geometry [diff_pair_row $parameters]]
    set licon    [tech::rule licon]
    set stripes  [dict get $geometry stripes]
    set shift    [expr {[dict get $geometry contact] - $licon}]

    set moved [list [lindex $stripes 0]]
    foreach x [lrange $stripes 1 end] {
        lappend moved [expr {$x - $shift}]
    }
    set widths [lrepeat [llength $stripes] [dict get $geometry contact]]
    lset widths 0 $licon
    lset widths end $licon
    dict set geometry stripes $moved
    dict set geometry widths  $widths
    dict set geometry gates [lmap x [dict get $geometry gates] {expr {$x - $shift}}]
    dict set geometry diff_right [expr {[dict get $geometry diff_right] - 2 * $shift}]
    return $geometry
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::diff_pair_draw {overrides} {
    set parameters [diff_pair_check $overrides]
    set name [diff_pair_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device   [tech::device [dict get $parameters device]]
    set w        [dict get $parameters w]
    set l        [dict get $parameters l]
    set strap    [dict get $parameters strap]
    set row      [diff_pair_row $parameters]
    set geometry [diff_pair_geometry $parameters]
    set pattern  [diff_pair_pattern [dict get $parameters nf]]
    set stripes  [dict get $geometry stripes]
    set gates    [dict get $geometry gates]
    set bus_off  [dict get $geometry bus_off]
    set bus_end  [dict get $geometry bus_end]

    set via2     [tech::rule via2]
    set m2_enc   [tech::rule m2_enc_via2_end]
    set m3_enc   [tech::rule m3_enc_via2]

    # device diffusion
    rect [dict get $device diff] 0 0 [dict get $geometry diff_right] $w

    # stripes: D_A up to its bus, D_B down to its bus, S up to met3
    set source_low  [snap [expr {($w - $strap) / 2.0}]]
    set source_high [expr {$source_low + $strap}]
    set via2_low    [expr {max($source_low + $m3_enc, $m2_enc)}]
    set via2_high   [expr {min($source_high - $m3_enc, $w - $m2_enc)}]
    set lands {}
    set source_left  {}
    set source_right {}
    foreach x $stripes width [dict get $geometry widths] role [dict get $pattern stripes] {
        lassign [mos_stripe $device $geometry $w $x $width] x1 x2
        lappend lands $x1 $x2
        switch $role {
            DA {
                rect m2 $x1 0 $x2 [expr {$w + $bus_end}]
            }
            DB {
                rect m2 $x1 [expr {-$bus_end}] $x2 $w
            }
            S {
                # The m2 of a one-column end stripe is widened to hold the via2.
                set mid [expr {$x + $width / 2.0}]
                set x1 [expr {min($x1, $mid - $via2 / 2)}]
                set x2 [expr {max($x2, $mid + $via2 / 2)}]
                rect m2 $x1 0 $x2 $w
                rect via2 [expr {$mid - $via2 / 2}] $via2_low [expr {$mid + $via2 / 2}] $via2_high
                if {$source_left eq ""} {
                    set source_left [expr {min($x1, $mid - $via2 / 2 - $m3_enc)}]
                }
                set source_right [expr {max($x2, $mid + $via2 / 2 + $m3_enc)}]
            }
        }
    }

    # gate fingers: A contacted at the top, B at the bottom
    foreach x $gates owner [dict get $pattern fingers] {
        mos_finger $device $geometry $w $l $x [expr {$owner eq "A" ? "top" : "bottom"}]
    }

    # Both gate straps span the same fingers and both drain buses the whole
    # row, so the two halves see the same strap metal.
    set first_centre [expr {[lindex $gates 0] + $l / 2.0}]
    set last_centre  [expr {[lindex $gates end] + $l / 2.0}]
    set left  [lindex $lands 0]
    set right [lindex $lands end]
    set gate_a [mos_gate_strap $geometry $w top $first_centre $last_centre $left $right]
    set gate_b [mos_gate_strap $geometry $w bottom $first_centre $last_centre $left $right]
    set drain_a [list $left [expr {$w + $bus_off}] $right [expr {$w + $bus_end}]]
    set drain_b [list $left [expr {-$bus_end}] $right [expr {-$bus_off}]]
    rect m2 {*}$drain_a
    rect m2 {*}$drain_b

    # common source strap over the S stripes
    set source [list $source_left $source_low $source_right $source_high]
    rect m3 {*}$source

    # dummies, taps and well
    foreach side {left right} {
        set outer($side) [mos_end $row $device $geometry $side]
    }
    mos_well $row $device $geometry $outer(left) $outer(right)

    # ports
    pin DA m2 {*}$drain_a
    pin DB m2 {*}$drain_b
    pin GA m1 {*}$gate_a
    pin GB m1 {*}$gate_b
    pin S  m3 {*}$source
    set tap_end [tech::rule tap_enc_licon_end]
    pin B m1 {*}[mos_tap_m1 [expr {$outer(left) + $tap_end}] \
        [dict get $geometry low_edge] [dict get $geometry high_edge]]

    return [end_cell $name]
}
