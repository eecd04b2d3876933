# =============================================================================
# xres_serpentine.tcl      res_xhigh_po serpentine primitive
# =============================================================================

proc crescent::xres_serpentine_defaults {} {
    return [dict create \
        device    res_xhigh_po \
        width     0.69         \
        length    10.0         \
        segments  2            \
    ]
}

# Design bounds. 50 segments of 100 um at the narrowest width come to about
# 37 Mohm, far beyond any bias resistor of the blocks.
proc crescent::xres_serpentine_maxima {} {
    return [dict create \
        length    100.0 \
        segments  50    \
    ]
}

proc crescent::xres_serpentine_check {parameters} {
    set parameters [params xres_serpentine $parameters]
    set device [require_known xres_serpentine device [dict get $parameters device] resistors resistor]
    set maxima [xres_serpentine_maxima]

    dict set parameters width [xres_kit_width $device [dict get $parameters width]]
    set length [dict get $parameters length]
    require_at_least xres_serpentine length $length [xres_min_length $device]
    require_at_most  xres_serpentine length $length [dict get $maxima length]
    require_on_grid  xres_serpentine length $length
    set segments [dict get $parameters segments]
    require_integer  xres_serpentine segments $segments
    require_at_least xres_serpentine segments $segments 1
    require_at_most  xres_serpentine segments $segments [dict get $maxima segments]
    return $parameters
}

# The kit width that a value names, as the kit writes it.
proc crescent::xres_kit_width {device value} {
    require_number xres_serpentine width $value
    foreach width [dict get $device widths] {
        if {abs($value - $width) < 1e-6} {
            return $width
        }
    }
    error "crescent: xres_serpentine parameter width = $value is not a kit width ([dict get $device widths])"
}

# The kit's lmin, or a drawn body as long as Magic's minimum resistor
# width, whichever is longer.
proc crescent::xres_min_length {device} {
    set drawn [expr {[tech::rule xres_width] + [dict get $device extract_offset]}]
    return [snap [expr {max([dict get $device lmin], $drawn)}]]
}

# Kit device of one segment (sky130_fd_pr__res_xhigh_po_0p69).
proc crescent::xres_serpentine_model_name {parameters} {
    set device [tech::resistor [dict get $parameters device]]
    return "[dict get $device model]_[size_tag [dict get $parameters width]]"
}

proc crescent::xres_serpentine_name {parameters} {
    set name "crescent_xres"
    append name "_w[size_tag [dict get $parameters width]]"
    append name "_l[size_tag [dict get $parameters length]]"
    append name "_n[dict get $parameters segments]"
    set defaults [xres_serpentine_defaults]
    if {[dict get $parameters device] ne [dict get $defaults device]} {
        append name "_[dict get $parameters device]"
    }
    return $name
}

proc crescent::xres_serpentine_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_xres_w${size}_l${size}_n(\[0-9\]+)(?:_(\[a-z0-9_\]+))?\$"
    if {![regexp $pattern $name -> width length segments device]} {
        error "crescent: '$name' is not an xres_serpentine cell name"
    }
    set overrides [list width [string map {p .} $width] \
        length [string map {p .} $length] segments $segments]
    if {$device ne ""} {
        lappend overrides device $device
    }
    set parameters [xres_serpentine_check $overrides]
    if {[xres_serpentine_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([xres_serpentine_name $parameters])"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Segment i is vertical, at x = i (width + space). Its body runs between two
# contact areas of the full segment width, each as long as the kit's 2.0 um
# contact slot and its li enclosure. The kit's l of a segment reaches the
# slot edges, so the drawn body is l less the extract offset. Segment i joins
# segment i + 1 at the top when i is even and at the bottom when i is odd.
# P is the bottom contact of the first segment and N the free contact of the
# last.

proc crescent::xres_serpentine_geometry {parameters} {
    set device   [tech::resistor [dict get $parameters device]]
    set width    [dict get $parameters width]
    set length   [dict get $parameters length]
    set segments [dict get $parameters segments]

    set contact [tech::rule xres_contact_length]
    set space   [tech::rule xres_space]
    set body    [snap [expr {$length - [dict get $device extract_offset]}]]
    set pitch   [snap [expr {$width + $space}]]
    set top     [snap [expr {2 * $contact + $body}]]
    set upper   [snap [expr {$contact + $body}]]

    set bodies   {}
    set contacts {}
    for {set index 0} {$index < $segments} {incr index} {
        set x1 [snap [expr {$index * $pitch}]]
        set x2 [snap [expr {$x1 + $width}]]
        lappend bodies   [list $x1 $contact $x2 $upper]
        lappend contacts [list $x1 0 $x2 $contact] [list $x1 $upper $x2 $top]
    }

    set joints {}
    for {set index 0} {$index < $segments - 1} {incr index} {
        set x1 [snap [expr {$index * $pitch + $width}]]
        set x2 [snap [expr {($index + 1) * $pitch}]]
        if {$index % 2} {
            lappend joints [list $x1 0 $x2 $contact]
        } else {
            lappend joints [list $x1 $upper $x2 $top]
        }
    }

    # an odd count ends at the top
    set last [expr {2 * ($segments - 1) + $segments % 2}]
    return [dict create \
        body_length $body  \
        pitch       $pitch \
        height      $top   \
        bodies      $bodies \
        contacts    $contacts \
        joints      $joints \
        port_p      [lindex $contacts 0] \
        port_n      [lindex $contacts $last] \
    ]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::xres_serpentine_draw {overrides} {
    set parameters [xres_serpentine_check $overrides]
    set name [xres_serpentine_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device [tech::resistor [dict get $parameters device]]
    set geometry [xres_serpentine_geometry $parameters]
    set body    [dict get $device body]
    set contact [dict get $device contact]

    # segments; the contact type carries its own li
    foreach box [dict get $geometry bodies] {
        rect $body {*}$box
    }
    foreach box [dict get $geometry contacts] {
        rect $contact {*}$box
    }

    # li joints
    foreach box [dict get $geometry joints] {
        rect li {*}$box
    }

    # ports on met1 over the two free contacts
    set m1_enc     [tech::rule m1_enc_mcon]
    set m1_enc_end [tech::rule m1_enc_mcon_end]
    set inset [expr {max($m1_enc, $m1_enc_end)}]
    foreach port {P N} key {port_p port_n} {
        lassign [dict get $geometry $key] x1 y1 x2 y2
        rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect m1 $x1 $y1 $x2 $y2
        pin $port m1 $x1 $y1 $x2 $y2
    }

    return [end_cell $name]
}

# The serpentine is drawn without a ring. To place it inside guard_ring, this
# clearance keeps the tap at the resistor's spacing to diffusion (poly.9).
proc crescent::xres_serpentine_ring_clearance {} {
    set clearance [guard_ring_min_clearance [guard_ring_min_width]]
    return [snap_up [expr {max($clearance, [tech::rule xres_diff_space])}]]
}
