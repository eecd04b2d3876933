# =============================================================================
# mos.tcl                  multi-finger MOS transistor primitive
# =============================================================================

proc crescent::mos_defaults {} {
    return [dict create \
        device   nfet_01v8 \
        w        5.0       \
        l        0.15      \
        nf       8         \
        dummies  1         \
        tap      1         \
        strap    0.5       \
    ]
}

# Design bound beyond the kit's bins. A 10 um strap is twenty times the
# default and already far wider than the via1 columns of a stripe.
proc crescent::mos_maxima {} {
    return [dict create \
        strap  10.0 \
    ]
}

proc crescent::mos_check {parameters} {
    set parameters [params mos $parameters]
    set device [require_known mos device [dict get $parameters device] devices device]
    set maxima [mos_maxima]

    # sizes
    foreach {key minimum maximum} [list \
        w     [dict get $device wmin]   [dict get $device wmax] \
        l     [dict get $device lmin]   [dict get $device lmax] \
        strap [tech::rule m2_width]     [dict get $maxima strap]] {
        set value [dict get $parameters $key]
        require_at_least mos $key $value $minimum
        require_at_most  mos $key $value $maximum
        require_on_grid  mos $key $value
    }

    # options
    require_integer  mos nf [dict get $parameters nf]
    require_at_least mos nf [dict get $parameters nf] 1
    require_flag     mos dummies [dict get $parameters dummies]
    require_flag     mos tap [dict get $parameters tap]
    if {[dict get $parameters dummies] && ![dict get $parameters tap]} {
        error "crescent: mos dummies are tied off through the end taps, so dummies = 1 needs tap = 1"
    }

    # A row without taps of its own is still tapped from its ends where it
    # is placed, so the latch-up reach limits it all the same.
    mos_require_reach mos nf [dict get $parameters nf] [mos_max_fingers $parameters] \
        l [dict get $parameters l] "dummies = [dict get $parameters dummies]"
    return $parameters
}

# The most fingers whose row centre lies within the latch-up reach of taps
# at the row ends, whether the row draws them or not.
proc crescent::mos_max_fingers {parameters} {
    return [reach_fingers mos_geometry $parameters 1]
}

# The largest finger count, in steps of step, whose row drawn by geometry
# keeps its centre within the latch-up reach of its end taps.
proc crescent::reach_fingers {geometry parameters step} {
    set limit [tech::rule latchup_reach]
    set count 0
    while 1 {
        dict set parameters nf [expr {$count + $step}]
        if {[mos_tap_distance [$geometry $parameters]] > $limit} {
            return $count
        }
        incr count $step
    }
}

# Refuses a finger count over the reach, or a length that leaves no finger
# within it. Shared with the primitives built on mos rows; the note names
# what else sets the reach.
proc crescent::mos_require_reach {primitive key value most length_key length {note ""}} {
    set limit [tech::rule latchup_reach]
    set reach "the $limit um latch-up reach of taps at the row ends"
    if {$most < 1} {
        set text "crescent: $primitive parameter $length_key = $length leaves no finger within $reach"
        if {$note ne ""} {
            append text " ($note)"
        }
        error $text
    }
    if {$value > $most} {
        set text "crescent: $primitive parameter $key = $value is over its maximum $most, the most fingers within $reach (at $length_key = $length"
        if {$note ne ""} {
            append text ", $note"
        }
        error "$text)"
    }
}

proc crescent::mos_name {parameters} {
    set device [tech::device [dict get $parameters device]]
    set name "crescent_mos_[dict get $device short]"
    append name "_w[size_tag [dict get $parameters w]]"
    append name "_nf[dict get $parameters nf]"
    append name "_l[size_tag [dict get $parameters l]]"
    if {![dict get $parameters dummies]} { append name _nodum }
    if {![dict get $parameters tap]}     { append name _notap }
    if {[dict get $parameters strap] != 0.5} {
        append name "_s[size_tag [dict get $parameters strap]]"
    }
    return $name
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# The row runs along x. The device diffusion spans x from 0 to diff_right and
# y from 0 to w. Stripe k is source for even k and drain for odd k.
#
# Rows above the diffusion are given as offsets from its top edge and are
# mirrored below its bottom edge by mos_band.

proc crescent::mos_geometry {parameters} {
    set w     [dict get $parameters w]
    set l     [dict get $parameters l]
    set nf    [dict get $parameters nf]
    set strap [dict get $parameters strap]

    set licon    [tech::rule licon]
    set contact  [expr {2 * $licon + [tech::rule licon_space]}]
    set gap      [tech::rule licon_gate_space]
    set end      [tech::rule diff_enc_licon_end]
    set pitch    [expr {$l + $contact + 2 * $gap}]

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$end + $k * $pitch}]
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend gates [expr {[lindex $stripes $j] + $contact + $gap}]
    }
    set diff_right [expr {[lindex $stripes end] + $contact + $end}]

    # ends, as distances outward from the device diffusion edges
    set via1      [tech::rule via1]
    set via1_end  [tech::rule m1_enc_via1_end]
    set space     [tech::rule diff_space]
    set tap_end   [tech::rule tap_enc_licon_end]
    set side_reach [expr {[tech::rule m2_space] + $via1 + 2 * $via1_end - $end}]
    set island_far 0.0
    if {[dict get $parameters dummies]} {
        set island_far [expr {$space + 2 * ($end + $licon + $gap) + $l}]
    }
    set tap_near [snap_up [expr {max($island_far + $space,
        $side_reach + [tech::rule m1_space] - $tap_end + [tech::rule m1_enc_mcon])}]]
    set tap_far [expr {$tap_near + $licon + 2 * $tap_end}]

    # gate heads and straps
    set pc_enc     [tech::rule poly_enc_polyc]
    set pc_enc_end [tech::rule poly_enc_polyc_end]
    set pc_off     [tech::rule polyc_gate_dist]
    set head_off   [expr {$pc_off + $licon + $pc_enc_end}]
    set strap_off  [expr {$pc_off - [tech::rule m1_enc_mcon]}]
    set strap_end  [expr {$strap_off + $via1}]
    set bus_off    [expr {$strap_end + [tech::rule m2_space]}]
    set bus_end    [expr {$bus_off + $strap}]

    return [dict create \
        contact    $contact    \
        pitch      $pitch      \
        stripes    $stripes    \
        gates      $gates      \
        diff_right $diff_right \
        side_reach $side_reach \
        island_far $island_far \
        tap_near   $tap_near   \
        tap_far    $tap_far    \
        head       [expr {max(double($l), $licon + 2 * $pc_enc)}] \
        cut        [expr {max($licon, $l - 2 * $pc_enc)}] \
        pc_off     $pc_off     \
        head_off   $head_off   \
        strap_off  $strap_off  \
        strap_end  $strap_end  \
        bus_off    $bus_off    \
        bus_end    $bus_end    \
        low_edge   [expr {-$head_off}]     \
        high_edge  [expr {$w + $head_off}] \
    ]
}

# Distance from the centre of the row to the contacts of its end taps.
proc crescent::mos_tap_distance {geometry} {
    return [expr {[dict get $geometry diff_right] / 2.0 + [dict get $geometry tap_near]
        + [tech::rule tap_enc_licon_end]}]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::mos_draw {overrides} {
    set parameters [mos_check $overrides]
    set name [mos_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device    [tech::device [dict get $parameters device]]
    set w         [dict get $parameters w]
    set l         [dict get $parameters l]
    set geometry  [mos_geometry $parameters]
    set stripes   [dict get $geometry stripes]
    set gates     [dict get $geometry gates]
    set contact   [dict get $geometry contact]
    set strap_off [dict get $geometry strap_off]
    set strap_end [dict get $geometry strap_end]
    set bus_off   [dict get $geometry bus_off]
    set bus_end   [dict get $geometry bus_end]

    set via1      [tech::rule via1]
    set via1_end  [tech::rule m1_enc_via1_end]
    set m2_space  [tech::rule m2_space]

    # device diffusion
    rect [dict get $device diff] 0 0 [dict get $geometry diff_right] $w

    # source and drain stripes
    set sources {}
    set drains  {}
    set k 0
    foreach x $stripes {
        set x2 [expr {$x + $contact}]
        mos_stripe $device $geometry $w $x
        if {$k % 2} {
            rect m2 $x 0 $x2 [expr {$w + $bus_end}]
            lappend drains $x
        } else {
            rect m2 $x [expr {-$bus_end}] $x2 $w
            lappend sources $x
        }
        incr k
    }

    # gate fingers with contacted heads at both ends
    foreach x $gates {
        mos_finger $device $geometry $w $l $x {top bottom}
    }

    # gate straps: li and m1 over the heads, joined by m2 side bars
    set first_centre [expr {[lindex $gates 0] + $l / 2.0}]
    set last_centre  [expr {[lindex $gates end] + $l / 2.0}]
    set side_width [expr {$via1 + 2 * $via1_end}]
    set side_left  [expr {[lindex $stripes 0] - $m2_space - $side_width}]
    set side_right [expr {[lindex $stripes end] + $contact + $m2_space + $side_width}]
    foreach side {top bottom} {
        lassign [mos_gate_strap $geometry $w $side $first_centre $last_centre \
            $side_left $side_right] x1 low x2 high
        rect via1 [expr {$side_left + $via1_end}] $low [expr {$side_left + $via1_end + $via1}] $high
        rect via1 [expr {$side_right - $via1_end - $via1}] $low [expr {$side_right - $via1_end}] $high
    }
    set side_low  [expr {-$strap_end}]
    set side_high [expr {$w + $strap_end}]
    rect m2 $side_left $side_low [expr {$side_left + $side_width}] $side_high
    rect m2 [expr {$side_right - $side_width}] $side_low $side_right $side_high

    # drain bus above the row, source bus below
    set drain_bus  [list [lindex $drains 0] [expr {$w + $bus_off}] \
        [expr {[lindex $drains end] + $contact}] [expr {$w + $bus_end}]]
    set source_bus [list [lindex $sources 0] [expr {-$bus_end}] \
        [expr {[lindex $sources end] + $contact}] [expr {-$bus_off}]]
    rect m2 {*}$drain_bus
    rect m2 {*}$source_bus

    # dummies, taps and well
    foreach side {left right} {
        set outer($side) [mos_end $parameters $device $geometry $side]
    }
    mos_well $parameters $device $geometry $outer(left) $outer(right)

    # ports
    pin D m2 {*}$drain_bus
    pin G m1 $side_left [expr {$w + $strap_off}] $side_right [expr {$w + $strap_end}]
    pin S m2 {*}$source_bus
    if {[dict get $parameters tap]} {
        set tap_end [tech::rule tap_enc_licon_end]
        pin B m1 {*}[mos_tap_m1 [expr {$outer(left) + $tap_end}] \
            [dict get $geometry low_edge] [dict get $geometry high_edge]]
    }

    return [end_cell $name]
}

# -----------------------------------------------------------------------------
# Row pieces
# -----------------------------------------------------------------------------
# These are shared with the primitives that draw rows of fingers.

# A source or drain stripe whose left edge is at x: contact columns (two at
# the default width) with stacked mcon and via1, and m1 at least as wide as
# the via1. The m2 is left to the caller. Returns the x range of the m1.
proc crescent::mos_stripe {device geometry w x {width {}}} {
    if {$width eq ""} {
        set width [dict get $geometry contact]
    }
    set end      [tech::rule diff_enc_licon_end]
    set li_end   [tech::rule li_enc_licon_end]
    set mcon     [tech::rule mcon]
    set via1     [tech::rule via1]
    set via1_end [tech::rule m1_enc_via1_end]

    set x2  [expr {$x + $width}]
    set mid [expr {$x + $width / 2.0}]
    set m1_left  $x
    set m1_right $x2
    if {$width < $via1} {
        set m1_left  [snap [expr {$mid - $via1 / 2}]]
        set m1_right [expr {$m1_left + $via1}]
    }
    rect [dict get $device diffc] $x $end $x2 [expr {$w - $end}]
    rect li $x [expr {$end - $li_end}] $x2 [expr {$w - $end + $li_end}]
    rect mcon [expr {$mid - $mcon / 2}] $end [expr {$mid + $mcon / 2}] [expr {$w - $end}]
    rect m1 $m1_left 0 $m1_right $w
    rect via1 [expr {$mid - $via1 / 2}] $via1_end [expr {$mid + $via1 / 2}] [expr {$w - $via1_end}]
    return [list $m1_left $m1_right]
}

# A gate finger whose left edge is at x, with a contacted head on each side
# in sides (top, bottom) and the plain gate extension on the others.
proc crescent::mos_finger {device geometry w l x sides} {
    set licon      [tech::rule licon]
    set pc_enc_end [tech::rule poly_enc_polyc_end]
    set gate_ext   [tech::rule gate_ext]
    set head       [dict get $geometry head]
    set cut        [dict get $geometry cut]
    set pc_off     [dict get $geometry pc_off]
    set head_off   [dict get $geometry head_off]

    set low  [expr {"bottom" in $sides ? -$head_off : -$gate_ext}]
    set high [expr {"top" in $sides ? $w + $head_off : $w + $gate_ext}]
    set centre [expr {$x + $l / 2.0}]
    rect poly $x $low [expr {$x + $l}] $high
    rect [dict get $device gate] $x 0 [expr {$x + $l}] $w
    foreach side $sides {
        lassign [mos_band $w $side [expr {$pc_off - $pc_enc_end}] $head_off] y1 y2
        rect poly [snap [expr {$centre - $head / 2}]] $y1 [snap [expr {$centre + $head / 2}]] $y2
        lassign [mos_band $w $side $pc_off [expr {$pc_off + $licon}]] y1 y2
        rect polyc [snap [expr {$centre - $cut / 2}]] $y1 [snap [expr {$centre + $cut / 2}]] $y2
    }
}

# A gate strap on one side of the row: li and mcon over the head contacts
# from the finger centre first to the finger centre last, and m1 from x1 to
# x2. Returns the m1 rectangle.
proc crescent::mos_gate_strap {geometry w side first last x1 x2} {
    set licon  [tech::rule licon]
    set li_end [tech::rule li_enc_licon_end]
    set mcon   [tech::rule mcon]
    set cut    [dict get $geometry cut]
    set pc_off [dict get $geometry pc_off]

    lassign [mos_band $w $side $pc_off [expr {$pc_off + $licon}]] low high
    rect li [snap [expr {$first - $cut / 2 - $li_end}]] $low \
        [snap [expr {$last + $cut / 2 + $li_end}]] $high
    rect mcon [snap [expr {$first - $mcon / 2}]] $low [snap [expr {$last + $mcon / 2}]] $high
    lassign [mos_band $w $side [dict get $geometry strap_off] [dict get $geometry strap_end]] low high
    rect m1 $x1 $low $x2 $high
    return [list $x1 $low $x2 $high]
}

# One end of the row: an optional dummy finger on its own diffusion, tied to
# the tap, and an optional tap column. Returns the outermost diffusion edge.
proc crescent::mos_end {parameters device geometry side} {
    set w     [dict get $parameters w]
    set l     [dict get $parameters l]
    set diff  [dict get $device diff]
    set diffc [dict get $device diffc]

    set licon      [tech::rule licon]
    set end        [tech::rule diff_enc_licon_end]
    set gap        [tech::rule licon_gate_space]
    set space      [tech::rule diff_space]
    set li_end     [tech::rule li_enc_licon_end]

    set diff_right [dict get $geometry diff_right]
    set pc_low     [expr {$w + [dict get $geometry pc_off]}]
    set pc_high    [expr {$pc_low + $licon}]

    # distances measured outward from the device diffusion edge
    if {$side eq "left"} {
        set origin 0.0
        set direction -1
    } else {
        set origin $diff_right
        set direction 1
    }
    set span [list apply {{origin direction a b} {
        set x1 [expr {$origin + $direction * $a}]
        set x2 [expr {$origin + $direction * $b}]
        return [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    }} $origin $direction]

    set reach 0.0
    set li_inner {}
    if {[dict get $parameters dummies]} {
        set inner_contact [expr {$space + $end}]
        set gate_near     [expr {$inner_contact + $licon + $gap}]
        set gate_far      [expr {$gate_near + $l}]
        set outer_contact [expr {$gate_far + $gap}]
        set island_far    [expr {$outer_contact + $licon + $end}]

        lassign [{*}$span $space $island_far] x1 x2
        rect $diff $x1 0 $x2 $w
        foreach offset [list $inner_contact $outer_contact] {
            lassign [{*}$span $offset [expr {$offset + $licon}]] x1 x2
            rect $diffc $x1 $end $x2 [expr {$w - $end}]
            rect li $x1 [expr {$end - $li_end}] $x2 $pc_high
        }
        lassign [{*}$span $gate_near $gate_far] x1 x2
        mos_finger $device $geometry $w $l $x1 {top}
        lassign [{*}$span $inner_contact [expr {$outer_contact + $licon}]] x1 x2
        rect li $x1 $pc_low $x2 $pc_high
        set reach $island_far
        set li_inner $inner_contact
    }

    if {[dict get $parameters tap]} {
        set tap  [dict get $device tap]
        set tapc [dict get $device tapc]
        set tap_end [tech::rule tap_enc_licon_end]
        set near [dict get $geometry tap_near]
        set far  [dict get $geometry tap_far]
        lassign [{*}$span $near $far] x1 x2
        set low  [dict get $geometry low_edge]
        set high [dict get $geometry high_edge]
        rect $tap $x1 $low $x2 $high
        lassign [{*}$span [expr {$near + $tap_end}] [expr {$near + $tap_end + $licon}]] c1 c2
        rect $tapc $c1 [expr {$low + $tap_end}] $c2 [expr {$high - $tap_end}]
        rect li $c1 [expr {$low + $tap_end - $li_end}] $c2 [expr {$high - $tap_end + $li_end}]
        rect mcon $c1 [expr {$low + $tap_end}] $c2 [expr {$high - $tap_end}]
        rect m1 {*}[mos_tap_m1 $c1 $low $high]
        if {$li_inner ne ""} {
            lassign [{*}$span $li_inner [expr {$near + $tap_end + $licon}]] x1 x2
            rect li $x1 $pc_low $x2 $pc_high
        }
        set reach $far
    }
    return [expr {$origin + $direction * $reach}]
}

# p-type devices sit in one n-well with their taps, from the outer
# diffusion edge left to the outer diffusion edge right.
proc crescent::mos_well {parameters device geometry left right} {
    set well [dict get $device well]
    if {$well eq ""} {
        return
    }
    set enclosure [tech::rule nwell_enc_diff]
    if {[dict get $parameters tap]} {
        set low  [dict get $geometry low_edge]
        set high [dict get $geometry high_edge]
    } else {
        set low  0.0
        set high [dict get $parameters w]
    }
    rect $well [expr {$left - $enclosure}] [expr {$low - $enclosure}] \
        [expr {$right + $enclosure}] [expr {$high + $enclosure}]
}

# A y range given as offsets above the diffusion's top edge, or the same
# range mirrored below its bottom edge.
proc crescent::mos_band {w side first last} {
    if {$side eq "top"} {
        return [list [expr {$w + $first}] [expr {$w + $last}]]
    }
    return [list [expr {-$last}] [expr {-$first}]]
}

# The m1 over a tap contact column whose left edge is at x.
proc crescent::mos_tap_m1 {x low high} {
    set licon   [tech::rule licon]
    set tap_end [tech::rule tap_enc_licon_end]
    set m1_enc  [tech::rule m1_enc_mcon]
    set m1_end  [tech::rule m1_enc_mcon_end]
    return [list [expr {$x - $m1_enc}] [expr {$low + $tap_end - $m1_end}] \
        [expr {$x + $licon + $m1_enc}] [expr {$high - $tap_end + $m1_end}]]
}
