# =============================================================================
# cascode_mirror.tcl       wide-swing cascode current mirror, ratio 1:N
# =============================================================================

proc crescent::cascode_mirror_defaults {} {
    return [dict create \
        device   nfet_01v8 \
        ratio    4         \
        w        2.0       \
        nf       2         \
        l        2.0       \
        lc       0.5       \
    ]
}

# Design bounds beyond the kit's bins. Ratio 16 already puts 17 unit columns
# in one row, ample for a bias mirror.
proc crescent::cascode_mirror_maxima {} {
    return [dict create \
        ratio  16 \
    ]
}

proc crescent::cascode_mirror_devices {} {
    return {nfet_01v8 pfet_01v8}
}

proc crescent::cascode_mirror_check {parameters} {
    set parameters [params cascode_mirror $parameters]
    set name [dict get $parameters device]
    set device [require_known cascode_mirror device $name devices device]
    if {$name ni [cascode_mirror_devices]} {
        error "crescent: cascode_mirror parameter device = '$name' is not one of [cascode_mirror_devices]"
    }

    # counts
    foreach key {ratio nf} {
        set value [dict get $parameters $key]
        require_number   cascode_mirror $key $value
        require_integer  cascode_mirror $key $value
        require_at_least cascode_mirror $key $value 1
    }
    require_at_most cascode_mirror ratio [dict get $parameters ratio] \
        [dict get [cascode_mirror_maxima] ratio]

    # sizes, in the kit's bins
    foreach {key minimum maximum} [list \
        w  [dict get $device wmin] [dict get $device wmax] \
        l  [dict get $device lmin] [dict get $device lmax] \
        lc [dict get $device lmin] [dict get $device lmax]] {
        set value [dict get $parameters $key]
        require_at_least cascode_mirror $key $value $minimum
        require_at_most  cascode_mirror $key $value $maximum
        require_on_grid  cascode_mirror $key $value
    }

    # both units are mos rows with dummies and end taps
    foreach {role unit} [cascode_mirror_units $parameters] {
        set unit [params mos $unit]
        set key [expr {$role eq "mirror" ? "l" : "lc"}]
        mos_require_reach cascode_mirror nf [dict get $parameters nf] \
            [mos_max_fingers $unit] $key [dict get $unit l]
    }

    # the unit cells carry their own limits
    foreach {role unit} [cascode_mirror_units $parameters] {
        if {[catch {mos_check $unit} message]} {
            error "crescent: cascode_mirror $role unit ([string map {"crescent: " ""} $message])"
        }
    }
    return $parameters
}

proc crescent::cascode_mirror_name {parameters} {
    set device [tech::device [dict get $parameters device]]
    set name "crescent_mirror_[dict get $device short]"
    append name "_r[dict get $parameters ratio]"
    append name "_w[size_tag [dict get $parameters w]]"
    append name "_nf[dict get $parameters nf]"
    append name "_l[size_tag [dict get $parameters l]]"
    append name "_lc[size_tag [dict get $parameters lc]]"
    return $name
}

proc crescent::cascode_mirror_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_mirror_(\[a-z\]+)_r(\[0-9\]+)_w${size}_nf(\[0-9\]+)_l${size}_lc${size}\$"
    if {![regexp $pattern $name -> short ratio w nf l lc]} {
        error "crescent: '$name' is not a cascode_mirror cell name"
    }
    set device ""
    foreach candidate [cascode_mirror_devices] {
        if {[dict get [tech::device $candidate] short] eq $short} {
            set device $candidate
        }
    }
    if {$device eq ""} {
        error "crescent: '$name' names no cascode_mirror device ($short)"
    }
    set parameters [cascode_mirror_check [list device $device ratio $ratio \
        w [string map {p .} $w] nf $nf l [string map {p .} $l] lc [string map {p .} $lc]]]
    if {[cascode_mirror_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([cascode_mirror_name $parameters])"
    }
    return $parameters
}

# The mos parameters of the mirror unit (M1, and each of the N parts of M2)
# and of the cascode unit (M3, and each part of M4).
proc crescent::cascode_mirror_units {parameters} {
    set common [list device [dict get $parameters device] \
        w [dict get $parameters w] nf [dict get $parameters nf]]
    return [list \
        mirror  [list {*}$common l [dict get $parameters l]] \
        cascode [list {*}$common l [dict get $parameters lc]] \
    ]
}

# Column of M1 and M3; the N columns of M2 and M4 lie on both sides.
proc crescent::cascode_mirror_reference_column {ratio} {
    return [expr {$ratio / 2}]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
# The mirror row (M1, M2) lies at the bottom and the cascode row (M3, M4)
# above it, one unit cell per column. The cascode row sits so that its source
# buses overlay the drain buses of the mirror row, where an m2 patch in each
# column joins them. Wiring runs on m3 across the rows (IN over the mirror
# gates, DOUT over the joined buses, VC over the cascode gates, OUT over the
# cascode drains), and IN climbs from M3's drain to the mirror gates on m4.

proc crescent::cascode_mirror_draw {overrides} {
    set parameters [cascode_mirror_check $overrides]
    set name   [cascode_mirror_name $parameters]
    set ratio  [dict get $parameters ratio]
    set w      [dict get $parameters w]
    set device [tech::device [dict get $parameters device]]

    # unit cells, read before the mirror becomes the current cell
    set units [cascode_mirror_units $parameters]
    foreach role {mirror cascode} {
        set unit [dict get $units $role]
        set cell($role) [mos_draw $unit]
        set geometry($role) [mos_geometry [mos_check $unit]]
        set port($role) [cascode_mirror_port_boxes $cell($role)]
    }
    if {![begin_cell $name]} {
        return $name
    }

    set via1      [tech::rule via1]
    set via2      [tech::rule via2]
    set via3      [tech::rule via3]
    set m1_space  [tech::rule m1_space]
    set m3_space  [tech::rule m3_space]
    set m2_via2   [tech::rule m2_enc_via2_end]
    set m3_via2   [tech::rule m3_enc_via2]
    set m4_via3   [tech::rule m4_enc_via3]
    set side_bar  [expr {$via1 + 2 * [tech::rule m1_enc_via1_end]}]
    set m3_wire   [snap_up [expr {max([tech::rule m3_width], $via2 + 2 * $m3_via2,
        $via3 + 2 * [tech::rule m3_enc_via3_end])}]]
    set m4_wire   [snap_up [expr {max([tech::rule m4_width], $via3 + 2 * $m4_via3)}]]
    set pad       [snap_up [expr {max($m3_wire, sqrt([tech::rule m3_min_area]))}]]

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------
    # Every unit keeps its own end taps. Columns share one pitch, set by the
    # wider unit and the tap to tap spacing, and both rows are centred in them.
    set pitch 0.0
    foreach role {mirror cascode} {
        set span($role) [expr {[dict get $geometry($role) diff_right] + 2 * [dict get $geometry($role) tap_far]}]
        set pitch [expr {max($pitch, $span($role))}]
    }
    set pitch [snap_up [expr {$pitch + [tech::rule diff_space]}]]

    lassign [dict get $port(mirror) D]  - drain_low
    lassign [dict get $port(cascode) S] - source_low
    set row_y(mirror)  0.0
    set row_y(cascode) [snap [expr {$drain_low - $source_low}]]

    set reference [cascode_mirror_reference_column $ratio]
    set bbox {}
    for {set column 0} {$column <= $ratio} {incr column} {
        foreach role {mirror cascode} {
            set offset [snap [expr {($pitch - [dict get $geometry($role) diff_right]) / 2.0}]]
            set x($role,$column) [expr {$column * $pitch + $offset}]
            if {$column == $reference} {
                set instance [expr {$role eq "mirror" ? "m1" : "m3"}]
            } else {
                set instance [expr {$role eq "mirror" ? "m2" : "m4"}]_$column
            }
            set placed [place $cell($role) $x($role,$column) $row_y($role) $instance]
            set bbox [cascode_mirror_union $bbox $placed]
        }
    }
    set last $ratio
    set output_columns {}
    for {set column 0} {$column <= $ratio} {incr column} {
        if {$column != $reference} {
            lappend output_columns $column
        }
    }

    # -------------------------------------------------------------------------
    # Mirror drains to cascode sources
    # -------------------------------------------------------------------------
    # The overlaid buses of one column are joined by one m2 patch.
    lassign [dict get $port(mirror) D] - band_low - band_high
    for {set column 0} {$column <= $ratio} {incr column} {
        lassign [cascode_mirror_shift [dict get $port(mirror) D] $x(mirror,$column) 0] dx1 - dx2
        lassign [cascode_mirror_shift [dict get $port(cascode) S] $x(cascode,$column) $row_y(cascode)] sx1 - sx2
        set patch($column) [list [expr {min($dx1, $sx1)}] $band_low [expr {max($dx2, $sx2)}] $band_high]
        rect m2 {*}$patch($column)
    }

    # DOUT: the output columns' patches on m3
    set dout [list [lindex $patch([lindex $output_columns 0]) 0] $band_low \
        [lindex $patch([lindex $output_columns end]) 2] $band_high]
    rect m3 {*}$dout
    foreach column $output_columns {
        lassign $patch($column) x1 - x2
        cascode_mirror_via via2 [expr {($x1 + $x2) / 2.0}] [expr {($band_low + $band_high) / 2.0}]
    }
    net_label DOUT m3 {*}$dout

    # -------------------------------------------------------------------------
    # Gates
    # -------------------------------------------------------------------------
    # An m3 line crosses each row at half the finger width, with a via2 on
    # both gate side bars of every unit.
    foreach {role net} {mirror IN cascode VC} {
        lassign [dict get $port($role) G] gx1 - gx2
        set centre [snap [expr {$row_y($role) + $w / 2.0}]]
        set line($net) [list [expr {$x($role,0) + $gx1 - $m3_via2}] [snap [expr {$centre - $m3_wire / 2.0}]] \
            [expr {$x($role,$last) + $gx2 + $m3_via2}] [snap [expr {$centre + $m3_wire / 2.0}]]]
        rect m3 {*}$line($net)
        for {set column 0} {$column <= $ratio} {incr column} {
            foreach bar_x [list [expr {$gx1 + $side_bar / 2.0}] [expr {$gx2 - $side_bar / 2.0}]] {
                cascode_mirror_via via2 [expr {$x($role,$column) + $bar_x}] $centre
            }
        }
    }

    # -------------------------------------------------------------------------
    # Sources
    # -------------------------------------------------------------------------
    lassign [dict get $port(mirror) S] sx1 sy1 sx2 sy2
    set source [list [expr {$x(mirror,0) + $sx1}] $sy1 [expr {$x(mirror,$last) + $sx2}] $sy2]
    rect m2 {*}$source

    # -------------------------------------------------------------------------
    # Cascode drains
    # -------------------------------------------------------------------------
    # OUT runs on m3 over the drain buses and passes over M3's drain, which
    # rises on m2 to a pad above OUT and drops to the IN line on m4.
    lassign [cascode_mirror_shift [dict get $port(cascode) D] 0 $row_y(cascode)] - top_low - top_high
    set first [lindex $output_columns 0]
    set final [lindex $output_columns end]
    lassign [dict get $port(cascode) D] dx1 - dx2
    set out [list [expr {$x(cascode,$first) + $dx1}] $top_low [expr {$x(cascode,$final) + $dx2}] $top_high]
    rect m3 {*}$out
    foreach column $output_columns {
        cascode_mirror_via via2 [expr {$x(cascode,$column) + ($dx1 + $dx2) / 2.0}] \
            [expr {($top_low + $top_high) / 2.0}]
    }

    set riser_x  [snap [expr {$x(cascode,$reference) + ($dx1 + $dx2) / 2.0}]]
    set pad_low  [snap [expr {$top_high + $m3_space}]]
    set pad_y    [snap [expr {$pad_low + $pad / 2.0}]]
    set riser    [expr {$via2 / 2.0 + $m2_via2}]
    rect m2 [expr {$riser_x - $riser}] $top_low [expr {$riser_x + $riser}] [expr {$pad_y + $via2 / 2.0}]
    rect m3 [snap [expr {$riser_x - $pad / 2.0}]] $pad_low [snap [expr {$riser_x + $pad / 2.0}]] [expr {$pad_low + $pad}]
    cascode_mirror_via via2 $riser_x $pad_y
    cascode_mirror_via via3 $riser_x $pad_y

    set in_y [snap [expr {$w / 2.0}]]
    cascode_mirror_via via3 $riser_x $in_y
    rect m4 [snap [expr {$riser_x - $m4_wire / 2.0}]] [expr {$in_y - $via3 / 2.0 - $m4_via3}] \
        [snap [expr {$riser_x + $m4_wire / 2.0}]] [expr {$pad_y + $via3 / 2.0 + $m4_via3}]

    # -------------------------------------------------------------------------
    # Bulk ring
    # -------------------------------------------------------------------------
    # The tap columns of the mirror row reach down to an m1 bus below it, and
    # those of the cascode row up to one above it; two side bars close the
    # ring outside the rows.
    lassign [dict get $port(mirror) G]  - - - strap_top
    lassign [dict get $port(mirror) B] bx1 - bx2
    set m1_wire     [expr {$bx2 - $bx1}]
    set strap_reach [expr {$strap_top - $w}]
    set bottom_high [expr {-$strap_reach - $m1_space}]
    set bottom_low  [expr {$bottom_high - $m1_wire}]
    set top_low     [expr {$row_y(cascode) + $w + $strap_reach + $m1_space}]
    set top_high    [expr {$top_low + $m1_wire}]
    set ring_left   {}
    set ring_right  {}
    foreach role {mirror cascode} {
        lassign [dict get $port($role) B] bx1 by1 bx2 by2
        set diff_right [dict get $geometry($role) diff_right]
        for {set column 0} {$column <= $ratio} {incr column} {
            set origin $x($role,$column)
            foreach {x1 x2} [list [expr {$origin + $bx1}] [expr {$origin + $bx2}] \
                    [expr {$origin + $diff_right - $bx2}] [expr {$origin + $diff_right - $bx1}]] {
                if {$role eq "mirror"} {
                    rect m1 $x1 $bottom_low $x2 [expr {$row_y($role) + $by1}]
                } else {
                    rect m1 $x1 [expr {$row_y($role) + $by2}] $x2 $top_high
                }
                set ring_left  [expr {$ring_left  eq "" ? $x1 : min($ring_left, $x1)}]
                set ring_right [expr {$ring_right eq "" ? $x2 : max($ring_right, $x2)}]
            }
        }
    }
    set ring_left  [expr {$ring_left - $m1_space - $m1_wire}]
    set ring_right [expr {$ring_right + $m1_space + $m1_wire}]
    set bulk [list $ring_left $bottom_low $ring_right $bottom_high]
    rect m1 {*}$bulk
    rect m1 $ring_left $top_low $ring_right $top_high
    rect m1 $ring_left $bottom_low [expr {$ring_left + $m1_wire}] $top_high
    rect m1 [expr {$ring_right - $m1_wire}] $bottom_low $ring_right $top_high

    # p-type units share one n-well
    set well [dict get $device well]
    if {$well ne ""} {
        rect $well {*}$bbox
    }

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    pin IN  m3 {*}$line(IN)
    pin OUT m3 {*}$out
    pin VC  m3 {*}$line(VC)
    pin S   m2 {*}$source
    pin B   m1 {*}$bulk
    net_label DREF m2 {*}$patch($reference)

    return [end_cell $name]
}

# Port boxes of a drawn cell, by port name.
proc crescent::cascode_mirror_port_boxes {cell} {
    set boxes [dict create]
    foreach port [guard_ring_ports $cell] {
        lassign $port name - x1 y1 x2 y2
        dict set boxes $name [list $x1 $y1 $x2 $y2]
    }
    foreach name {D G S B} {
        if {![dict exists $boxes $name]} {
            error "crescent: cascode_mirror unit $cell has no port $name"
        }
    }
    return $boxes
}

proc crescent::cascode_mirror_shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc crescent::cascode_mirror_union {box other} {
    if {$box eq ""} {
        return $other
    }
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# One square via of its drawn size, centred on the grid point nearest (x, y).
proc crescent::cascode_mirror_via {role x y} {
    set half [expr {[tech::rule $role] / 2.0}]
    set x [snap $x]
    set y [snap $y]
    rect $role [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
}
