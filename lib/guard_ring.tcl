# =============================================================================
# guard_ring.tcl           substrate tap ring around a drawn cell
# =============================================================================

# The wrapper holds one instance of an already drawn cell, placed with its
# origin at (0, 0), and a closed ring of p+ substrate tap around the cell's
# bounding box: tap diffusion, tap contacts, li, mcon and met1 on all four
# sides. An optional n-well ring with a contacted n+ tap ring lies outside it.

proc crescent::guard_ring_defaults {} {
    set width [guard_ring_min_width]
    return [dict create \
        cell       ""      \
        net        B       \
        width      $width  \
        clearance  [guard_ring_min_clearance $width] \
        nwell      0       \
        nwell_net  NW      \
    ]
}

# A contacted tap strip needs a contact, and li and diffusion of their own
# minimum widths. Across a contact row the tap needs no enclosure; it gets
# its end enclosure along the row.
proc crescent::guard_ring_min_width {} {
    set contacted [expr {[tech::rule licon] + 2 * [tech::rule tap_enc_licon]}]
    return [snap_up [expr {max($contacted, [tech::rule li_width], [tech::rule diff_width])}]]
}

# The met1 ring is at least wide enough to enclose the mcon row, so it may
# overhang the tap on both sides.
proc crescent::guard_ring_m1_overhang {width} {
    set m1_width [expr {[tech::rule mcon] + 2 * [tech::rule m1_enc_mcon]}]
    return [snap_up [expr {max(0.0, ($m1_width - $width) / 2.0)}]]
}

# The clearance from the inner bounding box to the tap ring that is legal
# for any clean inner cell: tap to diffusion or tap, tap to n-well, tap to
# poly contact, li to li, and met1 (with its overhang) to met1, where the
# inner cell may hold metal wide enough for the larger spacing.
proc crescent::guard_ring_min_clearance {width} {
    set overhang [guard_ring_m1_overhang $width]
    set m1 [expr {max([tech::rule m1_space], [tech::rule m1_space_huge]) + $overhang}]
    return [snap_up [expr {max([tech::rule diff_space], [tech::rule nwell_ptap_space], \
        [tech::rule polyc_diff_space], [tech::rule li_space], $m1)}]]
}

# Design bounds, far past the minima of 0.17 and 0.31 um. A wider ring or
# clearance only costs area.
proc crescent::guard_ring_maxima {} {
    return [dict create \
        width      10.0 \
        clearance  50.0 \
    ]
}

proc crescent::guard_ring_check {parameters} {
    set parameters [params guard_ring $parameters]

    set cell [dict get $parameters cell]
    if {$cell eq ""} {
        error "crescent: guard_ring parameter cell is not given"
    }
    if {[regexp {\s} $cell]} {
        error "crescent: guard_ring parameter cell = '$cell' holds white space"
    }
    foreach key {net nwell_net} {
        set value [dict get $parameters $key]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
            error "crescent: guard_ring parameter $key = '$value' is not a net name (a letter or _, then letters, digits or _)"
        }
    }
    set maxima [guard_ring_maxima]
    set width [dict get $parameters width]
    require_at_least guard_ring width $width [guard_ring_min_width]
    require_at_most  guard_ring width $width [dict get $maxima width]
    require_on_grid  guard_ring width $width
    set clearance [dict get $parameters clearance]
    require_at_least guard_ring clearance $clearance [guard_ring_min_clearance $width]
    require_at_most  guard_ring clearance $clearance [dict get $maxima clearance]
    require_on_grid  guard_ring clearance $clearance
    require_flag guard_ring nwell [dict get $parameters nwell]
    if {[dict get $parameters nwell] && [dict get $parameters nwell_net] eq [dict get $parameters net]} {
        error "crescent: guard_ring parameter nwell_net = '[dict get $parameters nwell_net]' is the ring net; the n-well ring needs a net of its own"
    }

    # Only Magic knows which cells are drawn.
    if {[info commands ::cellname] ne ""} {
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            error "crescent: guard_ring parameter cell = '$cell' is not drawn in this Magic session"
        }
    }
    return $parameters
}

proc crescent::guard_ring_name {parameters} {
    set defaults [guard_ring_defaults]
    set name "crescent_ring_[dict get $parameters cell]"
    foreach {key tag} {width w clearance c} {
        set value [dict get $parameters $key]
        if {abs($value - [dict get $defaults $key]) > 1e-9} {
            append name "_$tag[size_tag $value]"
        }
    }
    if {[dict get $parameters net] ne [dict get $defaults net]} {
        append name "_net[dict get $parameters net]"
    }
    if {[dict get $parameters nwell]} {
        append name _nwell
        if {[dict get $parameters nwell_net] ne [dict get $defaults nwell_net]} {
            append name [dict get $parameters nwell_net]
        }
    }
    return $name
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

# The four sides (bottom, top, left, right) of a ring of the given width
# whose inner edge lies `gap` outside the box.
proc crescent::guard_ring_sides {box gap width} {
    lassign $box x1 y1 x2 y2
    set X0 [snap [expr {$x1 - $gap - $width}]]
    set Y0 [snap [expr {$y1 - $gap - $width}]]
    set X3 [snap [expr {$x2 + $gap + $width}]]
    set Y3 [snap [expr {$y2 + $gap + $width}]]
    set X1 [snap [expr {$X0 + $width}]]
    set Y1 [snap [expr {$Y0 + $width}]]
    set X2 [snap [expr {$X3 - $width}]]
    set Y2 [snap [expr {$Y3 - $width}]]
    return [list \
        [list $X0 $Y0 $X3 $Y1] \
        [list $X0 $Y2 $X3 $Y3] \
        [list $X0 $Y0 $X1 $Y3] \
        [list $X2 $Y0 $X3 $Y3] \
    ]
}

# The contact rows of a ring: one row along the middle of each side. The
# left and right rows run to the end enclosure from the outer corners; the
# bottom and top rows stop a contact space short of them, so that no two
# rows meet at a corner.
proc crescent::guard_ring_rows {box gap width} {
    lassign $box x1 y1 x2 y2
    set licon [tech::rule licon]
    set mcon  [tech::rule mcon]
    set cut   [expr {max($licon, $mcon)}]
    set space [expr {max([tech::rule licon_space], [tech::rule mcon_space])}]
    set inset [snap [expr {($width - $cut) / 2.0}]]
    set end   [expr {max([tech::rule tap_enc_licon_end], $inset)}]

    set X0 [snap [expr {$x1 - $gap - $width}]]
    set Y0 [snap [expr {$y1 - $gap - $width}]]
    set X3 [snap [expr {$x2 + $gap + $width}]]
    set Y3 [snap [expr {$y2 + $gap + $width}]]

    set rows {}
    foreach x [list [expr {$X0 + $inset}] [expr {$X3 - $inset - $cut}]] {
        lappend rows [list $x [expr {$Y0 + $end}] [expr {$x + $cut}] [expr {$Y3 - $end}]]
    }
    set left  [expr {$X0 + $inset + $cut + $space}]
    set right [expr {$X3 - $inset - $cut - $space}]
    if {$right - $left < $cut - 1e-9} {
        error "crescent: guard_ring box is too small for a contact row on each side"
    }
    foreach y [list [expr {$Y0 + $inset}] [expr {$Y3 - $inset - $cut}]] {
        lappend rows [list $left $y $right [expr {$y + $cut}]]
    }

    set result {}
    foreach row $rows {
        set snapped {}
        foreach value $row { lappend snapped [snap $value] }
        lappend result $snapped
    }
    return $result
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::guard_ring_draw {overrides} {
    set parameters [guard_ring_check $overrides]
    set name [guard_ring_name $parameters]
    set cell [dict get $parameters cell]

    # read the inner cell before the wrapper becomes the current cell;
    # bounds leaves the cell selected, and Magic loads no other cell then
    set box   [bounds $cell]
    select clear
    set ports [guard_ring_ports $cell]

    if {![begin_cell $name]} {
        return $name
    }

    set width     [dict get $parameters width]
    set clearance [dict get $parameters clearance]

    place $cell 0 0 core

    # p+ substrate tap ring
    set ring [guard_ring_tap ptap ptapc $box $clearance $width]
    set outer [expr {$clearance + $width}]

    # n+ tap ring in an n-well ring, clear of any n-well in the inner cell
    if {[dict get $parameters nwell]} {
        set well_gap [snap_up [expr {max($outer + [tech::rule nwell_ptap_space], [tech::rule nwell_space])}]]
        set well_width [snap_up [expr {max([tech::rule nwell_width], $width + 2 * [tech::rule nwell_enc_ntap])}]]
        foreach side [guard_ring_sides $box $well_gap $well_width] {
            rect nwell {*}$side
        }
        set inset [snap [expr {($well_width - $width) / 2.0}]]
        set well_ring [guard_ring_tap ntap ntapc $box [expr {$well_gap + $inset}] $width]
    }

    # the inner cell's ports, in their order, over copies of their shapes
    foreach port $ports {
        lassign $port port_name role x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            rect $role $x1 $y1 $x2 $y2
        }
        pin $port_name $role $x1 $y1 $x2 $y2
    }

    # the ring nets last; a name that is already a port keeps its number
    pin [dict get $parameters net] m1 {*}$ring
    if {[dict get $parameters nwell]} {
        pin [dict get $parameters nwell_net] m1 {*}$well_ring
    }

    return [end_cell $name]
}

# One contacted tap ring: tap, li and met1 rings and a contact row of tap
# contacts and mcon on each side. Returns the bottom side of the met1 ring.
proc crescent::guard_ring_tap {tap tapc box gap width} {
    foreach side [guard_ring_sides $box $gap $width] {
        rect $tap {*}$side
        rect li {*}$side
    }
    set overhang [guard_ring_m1_overhang $width]
    set m1_sides [guard_ring_sides $box [expr {$gap - $overhang}] [expr {$width + 2 * $overhang}]]
    foreach side $m1_sides {
        rect m1 {*}$side
    }
    foreach row [guard_ring_rows $box $gap $width] {
        rect $tapc {*}$row
        rect mcon {*}$row
    }
    return [lindex $m1_sides 0]
}

# The ports of a drawn cell in their order: name, role of the label's layer
# and the label's box in um.
proc crescent::guard_ring_ports {cell} {
    set roles {}
    dict for {role type} $tech::layers {
        dict set roles $type $role
    }
    set current [cellname list self]
    load $cell -silent
    # port reads the box, which must lie in the loaded cell
    box values 0 0 0 0
    set result {}
    set index [port first]
    while {$index >= 0} {
        set port_name [port $index name]
        select clear
        findlabel $port_name
        set box [box_bounds]
        select area labels
        set labels [lindex [what -list] 1]
        set layer {}
        foreach label $labels {
            if {[lindex $label 0] eq $port_name} {
                set layer [lindex $label 1]
                break
            }
        }
        if {![dict exists $roles $layer]} {
            error "crescent: guard_ring cannot copy port $port_name of $cell: its label layer '$layer' has no role"
        }
        lappend result [list $port_name [dict get $roles $layer] {*}$box]
        set next [port $index next]
        if {$next <= $index} {
            break
        }
        set index $next
    }
    select clear
    load $current -silent
    return $result
}
