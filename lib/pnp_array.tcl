# =============================================================================
# pnp_array.tcl            common-centroid 3 by 3 pnp array primitive
# =============================================================================

proc crescent::pnp_array_defaults {} {
    return [dict create \
        device   pnp_05v5 \
        unit     3.40     \
        spacing  [tech::rule nwell_space] \
    ]
}

# Design bound. Wells 20 um apart make the array 94 um wide, five times the
# default, and a wider spacing only spreads the centroid.
proc crescent::pnp_array_maxima {} {
    return [dict create \
        spacing  20.0 \
    ]
}

proc crescent::pnp_array_check {parameters} {
    set parameters [params pnp_array $parameters]
    set name [dict get $parameters device]
    set device [require_known pnp_array device $name bipolars bipolar]

    set unit [dict get $parameters unit]
    require_number pnp_array unit $unit
    if {[pnp_array_unit_suffix $device $unit] eq ""} {
        error "crescent: pnp_array parameter unit = $unit is not an emitter size that the kit models (known: [dict keys [dict get $device units]])"
    }

    set spacing [dict get $parameters spacing]
    require_at_least pnp_array spacing $spacing [tech::rule nwell_space]
    require_at_most  pnp_array spacing $spacing [dict get [pnp_array_maxima] spacing]
    require_on_grid  pnp_array spacing $spacing
    return $parameters
}

# The model suffix of an emitter size, or "" when the kit has no such unit.
proc crescent::pnp_array_unit_suffix {device unit} {
    dict for {size suffix} [dict get $device units] {
        if {abs($unit - $size) < 1e-9} {
            return $suffix
        }
    }
    return ""
}

proc crescent::pnp_array_model {parameters} {
    set parameters [pnp_array_check $parameters]
    set device [tech::bipolar [dict get $parameters device]]
    set suffix [pnp_array_unit_suffix $device [dict get $parameters unit]]
    return "[dict get $device model]_$suffix"
}

proc crescent::pnp_array_name {parameters} {
    set defaults [pnp_array_defaults]
    set name "crescent_pnp_u[size_tag [dict get $parameters unit]]"
    if {abs([dict get $parameters spacing] - [dict get $defaults spacing]) > 1e-9} {
        append name "_s[size_tag [dict get $parameters spacing]]"
    }
    if {[dict get $parameters device] ne [dict get $defaults device]} {
        append name "_[dict get $parameters device]"
    }
    return $name
}

# Reads the parameters back from a cell name, for a testbench given only the
# cell.
proc crescent::pnp_array_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_pnp_u${size}(?:_s${size})?(?:_(\[a-z0-9_\]+))?\$"
    if {![regexp $pattern $name -> unit spacing device]} {
        error "crescent: '$name' is not a pnp_array cell name"
    }
    set overrides [list unit [string map {p .} $unit]]
    if {$spacing ne ""} {
        lappend overrides spacing [string map {p .} $spacing]
    }
    if {$device ne ""} {
        lappend overrides device $device
    }
    set parameters [pnp_array_check $overrides]
    if {[pnp_array_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([pnp_array_name $parameters])"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Unit (i, j) sits in column i and row j, and the centre unit (1, 1) is E1.
# Every unit has its own n-well with a contacted n+ base ring around the
# emitter. A p+ collector grid fills the gaps between the wells and closes
# around the array, so each unit sees the same collector tap on all four
# sides. The grid's outer ring carries met1; the inner strips stop at li.
#
# The wells are kept apart because Magic finds one device in a well, with
# one emitter, however many emitters the well holds.

proc crescent::pnp_array_geometry {parameters} {
    set unit    [dict get $parameters unit]
    set spacing [dict get $parameters spacing]

    set ring_width   [guard_ring_min_width]
    set overhang     [guard_ring_m1_overhang $ring_width]
    set m1_gap       [expr {max([tech::rule m1_space], [tech::rule m1_space_huge])}]
    set well_margin  [expr {max([tech::rule nwell_enc_ntap], [tech::rule nwell_enc_diff])}]
    set tap_clear    [tech::rule nwell_ptap_space]
    set strip        [snap [expr {$spacing - 2 * $tap_clear}]]

    # The emitter pad of a 3.40 um unit is wide met1, so the base ring keeps
    # the wide-metal space from it.
    set emitter_gap  [snap_up [expr {max([tech::rule diff_space], $m1_gap + $overhang)}]]

    set well  [snap [expr {$unit + 2 * ($emitter_gap + $ring_width + $well_margin)}]]
    set pitch [snap [expr {$well + $spacing}]]
    set size  [snap [expr {3 * $pitch + $strip}]]

    # collector strips, low edges in x and in y alike
    set strips {}
    for {set k 0} {$k <= 3} {incr k} {
        lappend strips [snap [expr {$k * $pitch}]]
    }

    # wells and emitters, low edges
    set wells {}
    set emitters {}
    for {set k 0} {$k < 3} {incr k} {
        set low [snap [expr {[lindex $strips $k] + $strip + $tap_clear}]]
        lappend wells $low
        lappend emitters [snap [expr {$low + $well_margin + $ring_width + $emitter_gap}]]
    }

    # contact rows in the collector strips
    set cut   [expr {max([tech::rule licon], [tech::rule mcon])}]
    set space [expr {max([tech::rule licon_space], [tech::rule mcon_space])}]
    set inset [snap [expr {($strip - $cut) / 2.0}]]
    set end   [expr {max([tech::rule tap_enc_licon_end], $inset)}]

    # base met1: inner ring edge from the emitter and the bridge width
    set ring_inner [snap [expr {$emitter_gap - $overhang}]]
    set bridge     [snap [expr {$ring_width + 2 * $overhang}]]

    # emitter stack: contact area, li and met1 pad
    set contact_inset [tech::rule diff_enc_licon_end]
    set li_grow       [tech::rule li_enc_licon_end]
    set via_inset     [tech::rule m1_enc_via1_end]
    set track         [expr {$tech::grid * floor(($unit - [tech::rule m2_space]) / 2.0 / $tech::grid + 1e-6)}]
    if {$track < [tech::rule via1] - 1e-9} {
        error "crescent: pnp_array unit $unit is too small for two met2 tracks over the centre row"
    }

    return [dict create \
        unit          $unit          \
        well          $well          \
        pitch         $pitch         \
        size          $size          \
        strip         $strip         \
        strips        $strips        \
        wells         $wells         \
        emitters      $emitters      \
        emitter_gap   $emitter_gap   \
        ring_width    $ring_width    \
        cut           $cut           \
        space         $space         \
        inset         $inset         \
        end           $end           \
        ring_inner    $ring_inner    \
        bridge        $bridge        \
        contact_inset $contact_inset \
        li_grow       $li_grow       \
        via_inset     $via_inset     \
        track         [snap $track]  \
        m1_gap        $m1_gap        \
        mcon_end      [tech::rule m1_enc_mcon_end] \
    ]
}

# Contact rows of the collector grid as boxes: one row along every strip,
# the vertical rows running through the crossings and the horizontal rows
# stopping a contact space short of them.
proc crescent::pnp_array_grid_rows {geometry} {
    dict with geometry {}
    set low  $end
    set high [expr {$size - $end}]
    set vertical {}
    set horizontal {}
    foreach position $strips {
        set x [expr {$position + $inset}]
        lappend vertical [list $x $low [expr {$x + $cut}] $high]
    }
    foreach position $strips {
        set y [expr {$position + $inset}]
        set row {}
        for {set k 0} {$k < 3} {incr k} {
            set x1 [expr {[lindex $strips $k] + $inset + $cut + $space}]
            set x2 [expr {[lindex $strips [expr {$k + 1}]] + $inset - $space}]
            lappend row [list $x1 $y $x2 [expr {$y + $cut}]]
        }
        lappend horizontal $row
    }
    return [list $vertical $horizontal]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::pnp_array_draw {overrides} {
    set parameters [pnp_array_check $overrides]
    set name [pnp_array_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device   [tech::bipolar [dict get $parameters device]]
    set geometry [pnp_array_geometry $parameters]
    dict with geometry {}

    set base       [dict get $device base]
    set emitter    [dict get $device emitter]
    set emitterc   [dict get $device emitterc]
    set base_tap   [dict get $device base_tap]
    set base_tapc  [dict get $device base_tapc]
    set c_tap      [dict get $device collector_tap]
    set c_tapc     [dict get $device collector_tapc]

    # units: well, emitter stack and base ring
    set margin [expr {($well - $unit) / 2.0}]
    foreach x $emitters {
        foreach y $emitters {
            set x2 [expr {$x + $unit}]
            set y2 [expr {$y + $unit}]
            rect $base [snap [expr {$x - $margin}]] [snap [expr {$y - $margin}]] \
                [snap [expr {$x2 + $margin}]] [snap [expr {$y2 + $margin}]]
            rect $emitter $x $y $x2 $y2

            set cx1 [snap [expr {$x + $contact_inset}]]
            set cy1 [snap [expr {$y + $contact_inset}]]
            set cx2 [snap [expr {$x2 - $contact_inset}]]
            set cy2 [snap [expr {$y2 - $contact_inset}]]
            rect $emitterc $cx1 $cy1 $cx2 $cy2
            rect li [snap [expr {$cx1 - $li_grow}]] [snap [expr {$cy1 - $li_grow}]] \
                [snap [expr {$cx2 + $li_grow}]] [snap [expr {$cy2 + $li_grow}]]
            rect mcon $cx1 $cy1 $cx2 $cy2
            rect m1 $x $y $x2 $y2

            guard_ring_tap $base_tap $base_tapc [list $x $y $x2 $y2] $emitter_gap $ring_width
        }
    }

    # base bridges in met1 between neighbouring rings
    set half [expr {$bridge / 2.0}]
    for {set k 0} {$k < 2} {incr k} {
        set from [snap [expr {[lindex $emitters $k] + $unit + $ring_inner}]]
        set to   [snap [expr {[lindex $emitters [expr {$k + 1}]] - $ring_inner}]]
        foreach position $emitters {
            set centre [expr {$position + $unit / 2.0}]
            set low  [snap [expr {$centre - $half}]]
            set high [snap [expr {$centre + $half}]]
            rect m1 $from $low $to $high
            rect m1 $low $from $high $to
        }
    }

    # base exit through a gap in the top of the collector ring
    set centre [expr {[lindex $emitters 1] + $unit / 2.0}]
    set exit_x1 [snap [expr {$centre - $half}]]
    set exit_x2 [snap [expr {$centre + $half}]]
    set exit_y1 [snap [expr {[lindex $emitters 2] + $unit + $ring_inner}]]
    rect m1 $exit_x1 $exit_y1 $exit_x2 $size

    # collector grid: tap and li strips with contact rows
    set top [lindex $strips 3]
    foreach position $strips {
        foreach role [list $c_tap li] {
            rect $role $position 0 [expr {$position + $strip}] $size
            rect $role 0 $position $size [expr {$position + $strip}]
        }
    }
    lassign [pnp_array_grid_rows $geometry] vertical horizontal
    foreach row $vertical {
        rect $c_tapc {*}$row
    }
    foreach rows $horizontal {
        foreach row $rows {
            rect $c_tapc {*}$row
        }
    }

    # collector ring met1 and its mcon rows; the top side is split around
    # the base exit
    set gap_x1 [snap [expr {$exit_x1 - $m1_gap}]]
    set gap_x2 [snap [expr {$exit_x2 + $m1_gap}]]
    rect m1 0 0 $strip $size
    rect m1 $top 0 $size $size
    rect m1 0 0 $size $strip
    rect m1 0 $top $gap_x1 $size
    rect m1 $gap_x2 $top $size $size
    rect mcon {*}[lindex $vertical 0]
    rect mcon {*}[lindex $vertical 3]
    foreach row [lindex $horizontal 0] {
        rect mcon {*}$row
    }
    foreach row [lindex $horizontal 3] {
        lassign $row x1 y1 x2 y2
        foreach {low high} [list $x1 [expr {$gap_x1 - $mcon_end}] [expr {$gap_x2 + $mcon_end}] $x2] {
            set low  [snap [expr {max($x1, $low)}]]
            set high [snap [expr {min($x2, $high)}]]
            if {$high - $low >= $cut - 1e-9} {
                rect mcon $low $y1 $high $y2
            }
        }
    }

    # emitter tracks in met2: E8 over the outer rows, E1 and E8 side by side
    # over the centre row
    set first [lindex $emitters 0]
    set track_low  {}
    set track_high {}
    foreach j {0 1 2} {
        set y [lindex $emitters $j]
        if {$j == 1} {
            set e8 [list $y [snap [expr {$y + $track}]]]
            set e1 [list [snap [expr {$y + $unit - $track}]] [snap [expr {$y + $unit}]]]
        } else {
            set e8 [list $y [snap [expr {$y + $unit}]]]
        }
        rect m2 $first [lindex $e8 0] $size [lindex $e8 1]
        foreach i {0 1 2} {
            if {$i == 1 && $j == 1} {
                continue
            }
            set x [lindex $emitters $i]
            rect via1 [snap [expr {$x + $via_inset}]] [lindex $e8 0] \
                [snap [expr {$x + $unit - $via_inset}]] [lindex $e8 1]
        }
        lappend track_low [lindex $e8 0]
        lappend track_high [lindex $e8 1]
    }
    set x [lindex $emitters 1]
    rect m2 0 [lindex $e1 0] [snap [expr {$x + $unit}]] [lindex $e1 1]
    rect via1 [snap [expr {$x + $via_inset}]] [lindex $e1 0] \
        [snap [expr {$x + $unit - $via_inset}]] [lindex $e1 1]

    # E8 joiner over the right side of the collector ring
    set joiner [list $top [lindex $track_low 0] $size [lindex $track_high 2]]
    rect m2 {*}$joiner

    # ports
    pin E1 m2 0 [lindex $e1 0] $strip [lindex $e1 1]
    pin E8 m2 {*}$joiner
    pin B  m1 $exit_x1 $top $exit_x2 $size
    pin C  m1 0 0 $size $strip

    return [end_cell $name]
}
