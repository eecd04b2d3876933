# =============================================================================
# spiral.tcl               octagonal met5 spiral primitive
# =============================================================================

# The winding runs counter-clockwise from the outer terminal A, which leaves
# the bottom side at x = +gap/2, to the inner end on the bottom side at
# x = -gap/2, where via4 drops to a met4 underpass that leaves as terminal B.
# Each side of the octagon is a line at a multiple of 45 degrees, and every
# turn steps in by one pitch where the lower-left diagonal meets the bottom
# side, so consecutive sides always meet at their intersection.

proc crescent::spiral_defaults {} {
    return [dict create \
        turns     3      \
        diameter  200.0  \
        width     10.0   \
        spacing   2.0    \
        lead      10.0   \
    ]
}

# Design bounds. Magic's polygon command takes at most 200 words, and the
# outline of t turns needs 32 t + 10 of them, so 6 turns cannot be drawn.
# The LNA's spirals stay under 300 um. A lead must reach past the 100 um
# keep-out around a winding to the block's wiring, and 250 um leaves room
# for the detour around a neighbour's keep-out.
proc crescent::spiral_maxima {} {
    return [dict create \
        turns     5     \
        diameter  500.0 \
        width     30.0  \
        spacing   20.0  \
        lead      250.0 \
    ]
}

proc crescent::spiral_check {parameters} {
    set parameters [params spiral $parameters]
    set maxima [spiral_maxima]

    set turns [dict get $parameters turns]
    require_integer  spiral turns $turns
    require_at_least spiral turns $turns 1
    require_at_most  spiral turns $turns [dict get $maxima turns]

    # Half of every size is drawn, so sizes lie on twice the grid.
    foreach key {diameter width spacing lead} {
        set value [dict get $parameters $key]
        require_at_most spiral $key $value [dict get $maxima $key]
        require_on_grid spiral $key $value [expr {2 * $tech::grid}]
    }
    set width   [dict get $parameters width]
    set spacing [dict get $parameters spacing]
    require_at_least spiral width $width [tech::rule m5_width]
    require_at_least spiral spacing $spacing [tech::rule m5_space]
    require_at_least spiral lead [dict get $parameters lead] $width
    set winding [expr {2 * $turns * $width + 2 * ($turns - 1) * $spacing}]
    require_at_least spiral diameter [dict get $parameters diameter] $winding

    # The innermost segment must hold the via pad and a stretch of winding.
    set geometry [spiral_geometry $parameters]
    set inner [dict get $geometry inner_run]
    set needed [expr {2 * $width}]
    if {$inner < $needed - 1e-9} {
        error "crescent: spiral parameter diameter = [dict get $parameters diameter] closes the winding at $turns turns: the last segment is [format %.3f $inner] um, under the [format %.3f $needed] um that its via pad needs (fewer turns or a larger diameter)"
    }
    return $parameters
}

proc crescent::spiral_name {parameters} {
    set name "crescent_spiral"
    append name "_n[dict get $parameters turns]"
    append name "_d[size_tag [dict get $parameters diameter]]"
    append name "_w[size_tag [dict get $parameters width]]"
    append name "_s[size_tag [dict get $parameters spacing]]"
    if {[dict get $parameters lead] != [dict get [spiral_defaults] lead]} {
        append name "_l[size_tag [dict get $parameters lead]]"
    }
    return $name
}

# Reads the parameters back from a cell name, for benches given only the cell.
proc crescent::spiral_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_spiral_n(\[0-9\]+)_d${size}_w${size}_s${size}(?:_l${size})?\$"
    if {![regexp $pattern $name -> turns diameter width spacing lead]} {
        error "crescent: '$name' is not a spiral cell name"
    }
    set overrides [list turns $turns diameter [string map {p .} $diameter] \
        width [string map {p .} $width] spacing [string map {p .} $spacing]]
    if {$lead ne ""} {
        lappend overrides lead [string map {p .} $lead]
    }
    set parameters [spiral_check $overrides]
    if {[spiral_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([spiral_name $parameters])"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Side k of an octagon (k = 0 right, 1 upper right, ... 6 bottom, 7 lower
# right) is the line nx x + ny y = offset with (nx, ny) its outward normal
# in units of the grid-aligned axes. Diagonal sides use nx, ny = +-1, so their
# offset is the apothem times sqrt 2, snapped to the grid, which keeps every
# vertex on the 5 nm grid and every diagonal edge at exactly 45 degrees.

proc crescent::spiral_normal {k} {
    return [lindex {{1 0} {1 1} {0 1} {-1 1} {-1 0} {-1 -1} {0 -1} {1 -1}} [expr {$k % 8}]]
}

proc crescent::spiral_line {k apothem} {
    lassign [spiral_normal $k] nx ny
    if {$nx != 0 && $ny != 0} {
        return [list $nx $ny [snap [expr {$apothem * sqrt(2.0)}]]]
    }
    return [list $nx $ny [snap $apothem]]
}

proc crescent::spiral_meet {line1 line2} {
    lassign $line1 a1 b1 c1
    lassign $line2 a2 b2 c2
    set determinant [expr {$a1 * $b2 - $a2 * $b1}]
    set x [expr {($c1 * $b2 - $c2 * $b1) / double($determinant)}]
    set y [expr {($a1 * $c2 - $a2 * $c1) / double($determinant)}]
    return [list [snap $x] [snap $y]]
}

# The point where a square cut through the inner corner crosses the outer
# edge of an orthogonal side k, whose outer edge runs from a to b.
proc crescent::spiral_cut {k corner a b} {
    lassign $corner cx cy
    if {$k % 4 == 0} {
        return [list [lindex $a 0] $cy]
    }
    return [list $cx [lindex $a 1]]
}

# Centre-line distance along orthogonal side k from a path vertex back to
# the square cut through an inner corner.
proc crescent::spiral_stub {k vertex corner} {
    if {$k % 4 == 0} {
        return [expr {abs([lindex $vertex 1] - [lindex $corner 1])}]
    }
    return [expr {abs([lindex $vertex 0] - [lindex $corner 0])}]
}

# Returns the sides as {k apothem} pairs, the outline polygon of the winding,
# the centre-line vertices and the terminal rectangles.
proc crescent::spiral_geometry {parameters} {
    set turns    [dict get $parameters turns]
    set diameter [dict get $parameters diameter]
    set width    [dict get $parameters width]
    set spacing  [dict get $parameters spacing]
    set lead     [dict get $parameters lead]
    set pitch    [expr {$width + $spacing}]
    set half     [expr {$width / 2.0}]
    set gap      [expr {max($spacing, [tech::rule m5_space]) / 2.0 + $half}]
    set gap      [snap_up $gap]

    # sides: turn 0 starts on the bottom, the last bottom side is a stub
    set sides {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set apothem [expr {$diameter / 2.0 - $half - $turn * $pitch}]
        foreach k {6 7 0 1 2 3 4 5} {
            lappend sides [list $k $apothem]
        }
    }
    lappend sides [list 6 [expr {$diameter / 2.0 - $half - $turns * $pitch}]]

    # centre line and both edges
    set centre {}
    set outer  {}
    set inner  {}
    foreach side $sides {
        lassign $side k apothem
        lappend centre [spiral_line $k $apothem]
        lappend outer  [spiral_line $k [expr {$apothem + $half}]]
        lappend inner  [spiral_line $k [expr {$apothem - $half}]]
    }

    set first_apothem [lindex $sides 0 1]
    set last_apothem  [lindex $sides end 1]
    set start_x [expr {$gap - $half}]
    set end_x   [expr {-$start_x}]

    set path   [list [list $start_x [expr {-$first_apothem}]]]
    set upper  [list [list $start_x [expr {-($first_apothem + $half)}]]]
    set lower  [list [list $start_x [expr {-($first_apothem - $half)}]]]
    for {set index 0} {$index < [llength $sides] - 1} {incr index} {
        set next [expr {$index + 1}]
        lappend path  [spiral_meet [lindex $centre $index] [lindex $centre $next]]
        lappend upper [spiral_meet [lindex $outer $index] [lindex $outer $next]]
        lappend lower [spiral_meet [lindex $inner $index] [lindex $inner $next]]
    }
    lappend path  [list $end_x [expr {-$last_apothem}]]
    lappend upper [list $end_x [expr {-($last_apothem + $half)}]]
    lappend lower [list $end_x [expr {-($last_apothem - $half)}]]

    set outline [concat $upper [lreverse $lower]]

    # Magic 8.3 extracts a res_generic_m5 body that holds a slope -1 diagonal
    # with a negative width and about twice its length, so those diagonals
    # (sides 1 and 5) are drawn as plain met5 joints, cut square across the
    # neighbouring sides at their inner corners. The rm5 pieces between the
    # joints each turn through one slope +1 diagonal, which Magic measures
    # along the centre line.
    set joints {}
    set cuts {}
    for {set index 1} {$index < [llength $sides] - 1} {incr index} {
        set k [lindex $sides $index 0]
        if {$k != 1 && $k != 5} { continue }
        set before [expr {$index - 1}]
        set after  [expr {$index + 1}]
        # vertex m of upper, lower and path lies between sides m-1 and m
        set corner_in  [lindex $lower $index]
        set corner_out [lindex $lower $after]
        set side_before [lindex $sides $before 0]
        set side_after  [lindex $sides $after 0]
        set first  [spiral_cut $side_before $corner_in \
            [lindex $upper $before] [lindex $upper $index]]
        set second [spiral_cut $side_after $corner_out \
            [lindex $upper $after] [lindex $upper [expr {$after + 1}]]]
        lappend joints [list $first [lindex $upper $index] [lindex $upper $after] \
            $second $corner_out $corner_in]
        lappend cuts [list $index $corner_in $corner_out]
    }

    set length 0.0
    set joint_length 0.0
    for {set index 1} {$index < [llength $path]} {incr index} {
        lassign [lindex $path [expr {$index - 1}]] x1 y1
        lassign [lindex $path $index] x2 y2
        set length [expr {$length + hypot($x2 - $x1, $y2 - $y1)}]
    }

    # centre-line length inside the joints: the diagonal and the two stubs
    # of the neighbouring sides up to the cuts
    foreach cut $cuts {
        lassign $cut index corner_in corner_out
        lassign [lindex $path $index] x1 y1
        lassign [lindex $path [expr {$index + 1}]] x2 y2
        set joint_length [expr {$joint_length + hypot($x2 - $x1, $y2 - $y1)
            + [spiral_stub [lindex $sides [expr {$index - 1}] 0] [lindex $path $index] $corner_in]
            + [spiral_stub [lindex $sides [expr {$index + 1}] 0] [lindex $path [expr {$index + 1}]] $corner_out]}]
    }
    # straight run of the last side from its joint to the end
    set inner_run [expr {$end_x - [lindex $cuts end 2 0]}]

    # Terminal A is a met5 lead down from the start, and terminal B a met4
    # underpass down from a met5 pad over via4 at the inner end. Each overlaps
    # the last width of its end, so the rm5 body starts one width in.
    set bottom [expr {-($first_apothem + $half) - $lead}]
    set lead_a [list $start_x $bottom [expr {$start_x + $width}] [expr {-($first_apothem - $half)}]]
    set pad_b  [list [expr {$end_x - $width}] [expr {-($last_apothem + $half)}] \
        $end_x [expr {-($last_apothem - $half)}]]
    set under_b [list [expr {$end_x - $width}] $bottom $end_x [expr {-($last_apothem - $half)}]]

    # Both terminals overlap one width of the winding.
    set body_length [expr {$length - 2 * $width}]

    return [dict create \
        sides          $sides    \
        outline        $outline  \
        joints         $joints   \
        path           $path     \
        length         $length   \
        body_length    $body_length \
        rm5_length     [expr {$body_length - $joint_length}] \
        inner_run      $inner_run \
        inner_diameter [expr {$diameter - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}] \
        lead_a         $lead_a   \
        pad_b          $pad_b    \
        underpass      $under_b  \
        bottom         $bottom   \
    ]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::spiral_draw {overrides} {
    set parameters [spiral_check $overrides]
    set name [spiral_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }
    set geometry [spiral_geometry $parameters]
    set width [dict get $parameters width]

    # winding as one met5 resistor polygon
    set points {}
    foreach vertex [dict get $geometry outline] {
        lassign $vertex x y
        lappend points [internal $x] [internal $y]
    }
    units internal
    polygon [tech::layer rm5] {*}$points
    foreach joint [dict get $geometry joints] {
        set points {}
        foreach vertex $joint {
            lassign $vertex x y
            lappend points [internal $x] [internal $y]
        }
        polygon [tech::layer m5] {*}$points
    }

    # terminals
    rect m5 {*}[dict get $geometry lead_a]
    rect m5 {*}[dict get $geometry pad_b]
    rect m4 {*}[dict get $geometry underpass]
    lassign [dict get $geometry pad_b] x1 y1 x2 y2
    set cut [tech::rule via4]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set side [expr {max($cut, min($x2 - $x1, $y2 - $y1) - 2 * [tech::rule m5_enc_via4])}]
    set side [snap [expr {$side - fmod($side, 2 * $tech::grid)}]]
    rect via4 [expr {$cx - $side / 2}] [expr {$cy - $side / 2}] [expr {$cx + $side / 2}] [expr {$cy + $side / 2}]

    lassign [dict get $geometry lead_a] x1 y1 x2 y2
    pin A m5 $x1 $y1 $x2 [expr {$y1 + $width}]
    lassign [dict get $geometry underpass] x1 y1 x2 y2
    pin B m4 $x1 $y1 $x2 [expr {$y1 + $width}]

    return [end_cell $name]
}
