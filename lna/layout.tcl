# =============================================================================
# layout.tcl               LNA layout drawn from the primitives
# =============================================================================
# Run from the repository root in Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lna/layout.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
source [file join $root lna sizes.tcl]

namespace eval lnalayout {
    variable root $::root

    # RF wires, um
    variable rf_width  10.0
    variable g1_run    60.0
    variable d2_run    80.0
    variable cin_rise  88.0
    variable cout_rise 90.0

    # vss return from Ls to the port, um
    variable return_width 8.0

    # M1 and M2 rows
    variable max_row_fingers 33
    variable core_strap      1.0
    variable row_gap         0.6
    variable strap_width     8.0
    variable gate_strap      5.0
    variable ring_width      1.0

    # MiM arrays get 2 um buses, wide enough for via4. No array has more
    # than two rows: beside a plate edge Magic 8.3.629's full DRC finds one
    # space strip for each unit and gap in the capm plane, and past eight of
    # them its capm.11 check (a triggered rule in DRCbasic.c) reads beyond a
    # list and crashes at random. Larger capacitors are stacks of arrays.
    variable cap_bus   2.0
    variable cap_rows  2
    variable cap_gap   2.0

    variable ports_cache [dict create]
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# An orientation is a list of steps applied in order: cw90, cw180, cw270
# (Magic's clockwise), flipx (sideways) and flipy (upsidedown). A placement
# keeps the cell, the steps and the offset that puts the turned bounding
# box's lower-left corner where it was asked.

proc lnalayout::turn {steps x y} {
    foreach step $steps {
        switch -- $step {
            cw90  { lassign [list $y [expr {-$x}]] x y }
            cw180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
            cw270 { lassign [list [expr {-$y}] $x] x y }
            flipx { set x [expr {-$x}] }
            flipy { set y [expr {-$y}] }
            default { error "lnalayout: unknown orientation step '$step'" }
        }
    }
    return [list $x $y]
}

proc lnalayout::turn_box {steps box} {
    lassign $box x1 y1 x2 y2
    lassign [turn $steps $x1 $y1] ax ay
    lassign [turn $steps $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc lnalayout::place {cell x y {steps {}} {instance ""}} {
    set bounds [crescent::bounds $cell]
    select clear
    crescent::box_um 0 0 0 0
    getcell $cell child 0 0
    foreach step $steps {
        switch -- $step {
            cw90  { clockwise 90 }
            cw180 { clockwise 180 }
            cw270 { clockwise 270 }
            flipx { sideways }
            flipy { upsidedown }
            default { error "lnalayout: unknown orientation step '$step'" }
        }
    }
    units internal
    move to [crescent::internal $x] [crescent::internal $y]
    if {$instance ne ""} {
        identify $instance
    }
    select clear
    lassign [turn_box $steps $bounds] tx1 ty1 tx2 ty2
    return [dict create cell $cell steps $steps \
        dx [crescent::snap [expr {$x - $tx1}]] dy [crescent::snap [expr {$y - $ty1}]] \
        bounds [list $x $y [crescent::snap [expr {$x + $tx2 - $tx1}]] [crescent::snap [expr {$y + $ty2 - $ty1}]]]]
}

# A box of the placed cell's own coordinates in the parent's.
proc lnalayout::map {placement box} {
    lassign [turn_box [dict get $placement steps] $box] x1 y1 x2 y2
    set dx [dict get $placement dx]
    set dy [dict get $placement dy]
    return [lmap value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
        crescent::snap $value
    }]
}

# Port boxes of a drawn cell: name -> {role x1 y1 x2 y2}
proc lnalayout::ports {cell} {
    variable ports_cache
    if {![dict exists $ports_cache $cell]} {
        set result [dict create]
        foreach port [crescent::guard_ring_ports $cell] {
            lassign $port name role x1 y1 x2 y2
            dict set result $name [list $role $x1 $y1 $x2 $y2]
        }
        dict set ports_cache $cell $result
    }
    return [dict get $ports_cache $cell]
}

proc lnalayout::port_box {placement name} {
    set port [dict get [ports [dict get $placement cell]] $name]
    return [map $placement [lrange $port 1 end]]
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc lnalayout::rect {role x1 y1 x2 y2} {
    crescent::rect $role [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc lnalayout::stack {bottom top box} {
    crescent::via_stack $bottom $top {*}$box
}

proc lnalayout::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set box [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
        [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
    if {[lindex $box 2] <= [lindex $box 0] || [lindex $box 3] <= [lindex $box 1]} {
        error "lnalayout: boxes ($a) and ($b) do not overlap"
    }
    return $box
}

proc lnalayout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc lnalayout::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# -----------------------------------------------------------------------------
# Device blocks: rows of one mos cell with their straps
# -----------------------------------------------------------------------------
# Rows are stacked upwards. Two m3 straps run over the rows: column a near
# the rows' left end and column b near their right end, and each takes the
# bus named for it (D or S) through via2 at every row. The gates join a
# vertical m3 strap west of the rows through m2 pads from the left side bars,
# and both tap columns join vertical m1 bars. Returns the strap boxes and the
# bars in the block's coordinates.

proc lnalayout::device_block {name mos rows buses} {
    variable core_strap
    variable row_gap
    variable strap_width
    variable gate_strap

    set cell [crescent::mos_draw $mos]
    set ports [ports $cell]
    foreach key {D G S B} {
        set $key [lrange [dict get $ports $key] 1 end]
    }
    set parameters [crescent::mos_check $mos]
    set geometry [crescent::mos_geometry $parameters]
    set w [dict get $parameters w]
    set pitch [crescent::snap_up [expr {[lindex $D 3] - [lindex $S 1] + $row_gap}]]

    # right tap column, mirrored from the left one about the diffusion
    set diff_right [dict get $geometry diff_right]
    lassign $B bx1 by1 bx2 by2
    set right_bar [list [expr {$diff_right - $bx2}] $by1 [expr {$diff_right - $bx1}] $by2]

    set columns [dict create \
        a [list [expr {[lindex $D 0] + 0.2}] [expr {[lindex $D 0] + 0.2 + $strap_width}]] \
        b [list [expr {[lindex $S 2] - 0.2 - $strap_width}] [expr {[lindex $S 2] - 0.2}]]]
    set side_left [lindex $G 0]
    set side_width [expr {[tech_rule via1] + 2 * [tech_rule m1_enc_via1_end]}]
    set gate_x2 [expr {$side_left - 2.5}]
    set gate_x1 [expr {$gate_x2 - $gate_strap}]

    crescent::begin_cell $name
    set low  [lindex $S 1]
    set high [expr {($rows - 1) * $pitch + [lindex $D 3]}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch}]
        crescent::place $cell 0 $y
        foreach {bus column} $buses {
            lassign [dict get $columns $column] x1 x2
            set bus_box [set $bus]
            stack m2 m3 [list $x1 [expr {[lindex $bus_box 1] + $y}] $x2 [expr {[lindex $bus_box 3] + $y}]]
        }
        set pad [list [expr {$gate_x1 + 0.1}] [expr {$y + $w / 2.0 - 1.0}] \
            [expr {$side_left + $side_width}] [expr {$y + $w / 2.0 + 1.0}]]
        rect m2 {*}$pad
        stack m2 m3 [list [expr {$gate_x1 + 0.1}] [lindex $pad 1] [expr {$gate_x2 - 0.1}] [lindex $pad 3]]
    }

    # straps and bars over the whole block
    set result [dict create pitch $pitch low $low high $high cell $cell]
    foreach {bus column} $buses {
        lassign [dict get $columns $column] x1 x2
        set bus_box [set $bus]
        set box [list $x1 [lindex $bus_box 1] $x2 [expr {($rows - 1) * $pitch + [lindex $bus_box 3]}]]
        rect m3 {*}$box
        dict set result $bus $box
    }
    set gate [list $gate_x1 [expr {$w / 2.0 - 1.0}] $gate_x2 [expr {($rows - 1) * $pitch + $w / 2.0 + 1.0}]]
    rect m3 {*}$gate
    dict set result G $gate
    foreach side {left right} bar [list $B $right_bar] {
        set box [list [lindex $bar 0] $low [lindex $bar 2] $high]
        rect m1 {*}$box
        dict set result bar_$side $box
    }
    crescent::end_cell $name
    dict set result bounds [crescent::bounds $name]
    return $result
}

proc lnalayout::tech_rule {name} {
    return [crescent::tech::rule $name]
}

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

proc lnalayout::sizes {} {
    variable root
    variable max_row_fingers
    variable core_strap
    set sizing [lnasizes::sizing [file join $root lna sizing.out]]
    set values [dict get $sizing values]

    set fingers [dict get $values m1_fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "lnalayout: m1_fingers = $fingers is not a finger count"
    }
    set rows [expr {($fingers + $max_row_fingers - 1) / $max_row_fingers}]
    if {$fingers % $rows} {
        error "lnalayout: $fingers fingers do not split into $rows equal rows"
    }
    set core [dict create device nfet_01v8 w [dict get $values m1_finger_um] \
        l [dict get $values m1_length_um] nf [expr {$fingers / $rows}] strap $core_strap]

    return [dict create sizing $sizing core $core rows $rows \
        lna  [lnasizes::subckt [file join $root lna lna.spice] lna] \
        bias [lnasizes::subckt [file join $root lna bias.spice] lna_bias]]
}

# Each lead carries both terminals past the 100 um keep-out, and the Lg
# and Ld leads also set the width of the free region above the core, where
# Cin, Cout and the bias network sit; sizing.out gives them with the shape.
proc lnalayout::spiral_cell {sizes name} {
    return [crescent::spiral_draw [dict get $sizes sizing spirals $name shape]]
}

# The array of sizing.out's units for one capacitor, in parts of at most
# cap_rows rows that a stack places on top of each other.
proc lnalayout::mim_cell {sizes name {draw 1}} {
    variable cap_bus
    set mim [dict get $sizes sizing mims $name]
    set rows [dict get $mim rows]
    set parts [mim_parts $rows]
    set parameters [list rows [expr {$rows / $parts}] columns [dict get $mim columns] \
        w [dict get $mim w] l [dict get $mim l] bus $cap_bus]
    if {$draw} {
        return [crescent::mim_array_draw $parameters]
    }
    return [crescent::mim_array_name [crescent::mim_array_check $parameters]]
}

# Parts for an array of the given rows: rows over cap_rows, rounded up to
# a divisor of the rows.
proc lnalayout::mim_parts {rows} {
    variable cap_rows
    set parts [expr {($rows + $cap_rows - 1) / $cap_rows}]
    while {$rows % $parts} {
        incr parts
    }
    return $parts
}

proc lnalayout::mim_count {sizes name} {
    return [mim_parts [dict get $sizes sizing mims $name rows]]
}

# Copies of an array, turned by steps, on top of each other: the first has
# the lower-left corner of its box (turned) at (x, y). Their top plate
# buses join on m4 across the gaps, and their bottom plate lands through
# via3 and an m4 strap on the lands' outer half. Returns the placements,
# lowest first, and their joint bounds.
proc lnalayout::mim_stack {cell steps box x y count instance} {
    variable cap_gap
    set bounds [turn_box $steps [crescent::bounds $cell]]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set parts {}
    for {set index 0} {$index < $count} {incr index} {
        set name [expr {$index ? "${instance}_$index" : $instance}]
        lappend parts [place_box $cell $steps $box $x [expr {$y + $index * ($height + $cap_gap)}] $name]
    }
    for {set index 1} {$index < $count} {incr index} {
        set lower [lindex $parts [expr {$index - 1}]]
        set upper [lindex $parts $index]
        lassign [port_box $lower top] tx1 - tx2 ty2
        rect m4 $tx1 [expr {$ty2 - 1.0}] $tx2 [expr {[lindex [port_box $upper top] 1] + 1.0}]
        lassign [port_box $lower bottom] lx1 - lx2 ly2
        lassign [port_box $upper bottom] - uy1 - -
        if {($lx1 + $lx2) < ($tx1 + $tx2)} {
            set strap [list $lx1 [expr {$lx1 + 1.5}]]
        } else {
            set strap [list [expr {$lx2 - 1.5}] $lx2]
        }
        stack m3 m4 [list [lindex $strap 0] [expr {$ly2 - 3.0}] [lindex $strap 1] $ly2]
        stack m3 m4 [list [lindex $strap 0] $uy1 [lindex $strap 1] [expr {$uy1 + 3.0}]]
        rect m4 [lindex $strap 0] [expr {$ly2 - 3.0}] [lindex $strap 1] [expr {$uy1 + 3.0}]
    }
    set first [lindex [dict get [lindex $parts 0] bounds] 0]
    set low  [dict get [lindex $parts 0] bounds]
    set high [dict get [lindex $parts end] bounds]
    return [dict create parts $parts \
        bounds [list [lindex $low 0] [lindex $low 1] [lindex $high 2] [lindex $high 3]]]
}



# Places a cell turned by steps so that the lower-left corner of one of its
# own boxes, turned, lands on (x, y).
proc lnalayout::place_box {cell steps box x y {instance ""}} {
    set bounds [crescent::bounds $cell]
    lassign [turn_box $steps $bounds] bx1 by1
    lassign [turn_box $steps $box] kx1 ky1
    return [place $cell [crescent::snap [expr {$x - $kx1 + $bx1}]] \
        [crescent::snap [expr {$y - $ky1 + $by1}]] $steps $instance]
}

proc lnalayout::cell_port {cell name} {
    return [lrange [dict get [ports $cell] $name] 1 end]
}

# -----------------------------------------------------------------------------
# Core: M1 in its ring, M2 above it, Cadd below it
# -----------------------------------------------------------------------------

proc lnalayout::draw_cells {sizes} {
    variable ring_width
    set rows [dict get $sizes rows]
    set core [dict get $sizes core]
    set cells [dict create]
    dict set cells m1 [device_block lna_m1 $core $rows {D a S b}]
    set ring_parameters [crescent::guard_ring_check [list cell lna_m1 net vss width $ring_width]]
    dict set cells ring_parameters $ring_parameters
    dict set cells ring [crescent::guard_ring_draw $ring_parameters]
    dict set cells m2 [device_block lna_m2 $core $rows {S a D b}]
    set lna [dict get $sizes lna]
    dict set cells rb [serpentine_cell [chain [lnasizes::serpentines $lna] vb1 g1]]
    dict set cells stab [serpentine_cell [chain [lnasizes::serpentines $lna] rfout vss]]
    dict set cells cdec [mim_units [lnasizes::instance $lna xcdec] 4 1 2]
    bias_cells $sizes
    dict set cells bias [bias_block $sizes]
    foreach name {cadd cin cout} {
        dict set cells $name [mim_cell $sizes $name]
    }
    foreach name {lg ls ld} {
        dict set cells $name [spiral_cell $sizes $name]
    }
    return $cells
}

proc lnalayout::draw_core {cells} {
    variable ring_width
    set m1 [dict get $cells m1]
    set m2 [dict get $cells m2]
    set ring_parameters [dict get $cells ring_parameters]
    set ring_cell [dict get $cells ring]
    set cadd_cell [dict get $cells cadd]

    crescent::begin_cell lna
    set inner [dict get $m1 bounds]
    set clearance [dict get $ring_parameters clearance]
    set outer [grow $inner [expr {$clearance + $ring_width}]]
    place $ring_cell {*}[lrange $outer 0 1] {} m1_ring
    lassign [crescent::guard_ring_sides $inner $clearance $ring_width] ring_bottom ring_top ring_left ring_right

    # M2 above the ring, its straps in line with M1's
    set m2_place [place lna_m2 [lindex [dict get $m2 bounds] 0] [expr {[lindex $ring_top 3] + 1.5}] {} m2]

    # x1: M1's drain strap straight into M2's source strap
    lassign [dict get $m1 D] ax1 - ax2 ay2
    set x1_bottom [lindex [map $m2_place [dict get $m2 S]] 1]
    rect m3 $ax1 $ay2 $ax2 $x1_bottom
    set x1 [list $ax1 [lindex [dict get $m1 D] 1] $ax2 [lindex [map $m2_place [dict get $m2 S]] 3]]

    # tap bars onto the ring
    foreach side {left right} {
        lassign [dict get $m1 bar_$side] bx1 by1 bx2 by2
        rect m1 $bx1 $by2 $bx2 [expr {[lindex $ring_top 1] + 0.5}]
        rect m1 $bx1 $by1 $bx2 [expr {[lindex $ring_bottom 3] - 0.5}]
        lassign [map $m2_place [dict get $m2 bar_$side]] bx1 by1 bx2 by2
        rect m1 $bx1 $by1 $bx2 [expr {[lindex $ring_top 3] - 0.5}]
    }

    # Cadd below the ring, turned so that its top plate bus faces the gate
    # strap; its bottom plate runs into the source strap
    lassign [dict get $m1 G] gx1 gy1 gx2 gy2
    set cadd_bus [cell_port $cadd_cell top]
    set cadd_top [expr {[lindex $ring_bottom 1] - 2.0}]
    set cadd_height [expr {[lindex [crescent::bounds $cadd_cell] 3] - [lindex [crescent::bounds $cadd_cell] 1]}]
    set cadd [place_box $cadd_cell {flipx} $cadd_bus [expr {$gx2 - 1.0}] [expr {$cadd_top - $cadd_height}] cadd]
    lassign [dict get $m1 S] sx1 sy1 sx2 sy2
    lassign [dict get $cadd bounds] cx1 cy1 cx2 cy2
    set plate [map $cadd [lrange [cell_port $cadd_cell bottom] 0 end]]
    if {$cx2 < $sx1} {
        error "lnalayout: Cadd ends at $cx2, short of the source strap at $sx1"
    }
    set g1_drop [list $gx1 [expr {$cy2 + 1.5}] $gx2 $gy1]
    rect m3 {*}$g1_drop
    set bus [port_box $cadd top]
    stack m3 m4 [list $gx1 [expr {$cy2 + 1.5}] $gx2 [expr {$cy2 + 4.0}]]
    rect m4 $gx1 [lindex $bus 1] $gx2 [expr {$cy2 + 4.0}]

    return [dict create m1 $m1 m2 $m2 m2_place $m2_place inner $inner outer $outer \
        ring_bottom $ring_bottom ring_top $ring_top ring_left $ring_left ring_right $ring_right \
        x1 $x1 cadd $cadd]
}

# -----------------------------------------------------------------------------
# Spirals and the RF path
# -----------------------------------------------------------------------------
# Lg lies west of the core with its leads pointing east, Ld east of it with
# its leads pointing west, and Ls below it with its leads pointing north.
# Each spiral's terminal A is its met5 lead and B its met4 underpass.
#   Lg: A = g1 below B = n_in (turned and flipped)
#   Ld: A = vdd above B = d2 (turned and flipped)
#   Ls: A = s1 west of B = vss
# Magic extracts an rm5 body that holds a slope -1 diagonal at about twice
# its length, so every spiral is turned in a way that keeps the slope +1
# diagonals of the winding at slope +1.

proc lnalayout::draw_rf {cells core} {
    variable rf_width
    variable g1_run
    variable d2_run
    set m1 [dict get $core m1]
    set m2 [dict get $core m2]
    set m2_place [dict get $core m2_place]
    set ring_left [dict get $core ring_left]
    set ring_right [dict get $core ring_right]

    foreach name {lg ls ld} {
        set cell($name) [dict get $cells $name]
    }

    # g1: Lg's met5 lead runs east on m4 into M1's gate strap
    lassign [dict get $m1 G] gx1 gy1 gx2 gy2
    set g1_y [expr {($gy1 + $gy2) / 2.0 - $rf_width / 2.0}]
    set lg_end [expr {[lindex $ring_left 0] - $g1_run}]
    set lg [place_box $cell(lg) {cw270 flipy} [cell_port $cell(lg) A] [expr {$lg_end - $rf_width}] $g1_y lg]
    set g1 [port_box $lg A]
    stack m4 m5 $g1
    rect m4 [lindex $g1 0] [lindex $g1 1] $gx2 [lindex $g1 3]
    stack m3 m4 [list $gx1 [lindex $g1 1] $gx2 [lindex $g1 3]]

    # d2: M2's drain strap runs east into Ld's underpass
    lassign [map $m2_place [dict get $m2 D]] dx1 dy1 dx2 dy2
    set d2_y [expr {$dy2 - $rf_width - 2.0}]
    set ld_end [expr {[lindex $ring_right 2] + $d2_run}]
    set ld [place_box $cell(ld) {cw90 flipy} [cell_port $cell(ld) B] $ld_end $d2_y ld]
    set d2 [port_box $ld B]
    rect m4 $dx1 [lindex $d2 1] [lindex $d2 2] [lindex $d2 3]
    stack m3 m4 [list $dx1 [lindex $d2 1] $dx2 [lindex $d2 3]]

    # s1: M1's source strap runs down past Cadd into Ls's lead
    lassign [dict get $m1 S] sx1 sy1 sx2 sy2
    set cadd_bottom [lindex [dict get $core cadd bounds] 1]
    set ls_top [expr {$cadd_bottom - 3.0}]
    set a_box [cell_port $cell(ls) A]
    set ls [place_box $cell(ls) {cw180} $a_box [expr {$sx2 - $rf_width}] [expr {$ls_top - $rf_width}] ls]
    set s1 [port_box $ls A]
    rect m3 $sx1 [lindex $s1 1] $sx2 $sy1
    stack m3 m5 [overlap $s1 [list $sx1 [lindex $s1 1] $sx2 [lindex $s1 3]]]

    return [dict create lg $lg ld $ld ls $ls]
}

# -----------------------------------------------------------------------------
# Bias network
# -----------------------------------------------------------------------------
# Every transistor line of bias.spice is one mos row. The nfet rows stack in
# a west column and the pfet rows, turned east to west, in an east column.
# Between the columns run vertical m3 tracks, one for each net, a set for
# each column, and every row reaches its nets' tracks on m2: the drain and
# source buses straight out, the gate through a pad from its side bar.
# Nets of both columns join under the rows on m4. The tap columns of each
# column join one m1 bar.

namespace eval lnalayout {
    variable track_width 0.8
    variable track_pitch 1.6
    variable row_space   0.6

    variable n_rows {xmsi xmsd xmr xmc xmn2_4 xmn2_3 xmn2_2 xmn2_1 xmn1_4 xmn1_3 xmn1_2 xmn1_1}
    variable p_rows {xmsu_4 xmsu_3 xmsu_2 xmsu_1 xmp2 xmp1 xmp3_9 xmp3_8 xmp3_7 xmp3_6 xmp3_5 xmp3_4 xmp3_3 xmp3_2 xmp3_1}
}

# Track boxes of a set: net -> {x1 x2}, from x0 eastwards.
proc lnalayout::track_set {nets x0} {
    variable track_width
    variable track_pitch
    set result [dict create]
    set x $x0
    foreach net $nets {
        dict set result $net [list $x [expr {$x + $track_width}]]
        set x [expr {$x + $track_pitch}]
    }
    return $result
}

# The box from a bus box out to a track, on the bus's rows.
proc lnalayout::reach {box track} {
    lassign $box x1 y1 x2 y2
    lassign $track tx1 tx2
    return [list [expr {min($x1, $tx1)}] $y1 [expr {max($x2, $tx2)}] $y2]
}

# One column of rows. side is east (rows reach east) or west (rows turned,
# reaching west). x is the outer edge of the tap bars. Returns the rows'
# connection boxes, the bar box and the column's top.
proc lnalayout::row_column {instances side x y0 tracks} {
    variable row_space
    set steps [expr {$side eq "east" ? {} : {flipx}}]
    set y $y0
    set rows {}
    set bar_low {}
    foreach instance $instances {
        set mos [lnasizes::mos $instance]
        set cell [crescent::mos_name [crescent::mos_check $mos]]
        set w [dict get $mos w]
        set B [cell_port $cell B]
        set D [cell_port $cell D]
        set S [cell_port $cell S]
        set G [cell_port $cell G]
        set bar_width [expr {[lindex $B 2] - [lindex $B 0]}]
        set row_y [expr {$y - [lindex $S 1]}]
        if {$side eq "east"} {
            set placement [place_box $cell $steps $B $x [expr {$row_y + [lindex $B 1]}] [dict get $instance name]]
        } else {
            set placement [place_box $cell $steps $B [expr {$x - $bar_width}] [expr {$row_y + [lindex $B 1]}] [dict get $instance name]]
        }
        lassign [dict get $instance nets] d g s b
        set side_bar [list [expr {[lindex $G 2] - [tech_rule via1] - 2 * [tech_rule m1_enc_via1_end]}] \
            [expr {$w / 2.0 - 0.25}] [lindex $G 2] [expr {$w / 2.0 + 0.25}]]
        foreach {net box} [list $d $D $s $S $g $side_bar] {
            if {![dict exists $tracks $net]} {
                error "lnalayout: no track for net $net of [dict get $instance name]"
            }
            set mapped [map $placement $box]
            set track [dict get $tracks $net]
            rect m2 {*}[reach $mapped $track]
            stack m2 m3 [list [lindex $track 0] [lindex $mapped 1] [lindex $track 1] [lindex $mapped 3]]
        }
        lappend rows [dict create name [dict get $instance name] bulk $b placement $placement]
        if {$bar_low eq ""} {
            set bar_low [lindex [map $placement $B] 1]
        }
        set bar_high [lindex [map $placement $B] 3]
        set y [expr {$row_y + [lindex $D 3] + $row_space}]
    }
    set bulks [lsort -unique [lmap row $rows {dict get $row bulk}]]
    if {[llength $bulks] != 1} {
        error "lnalayout: the $side column mixes bulk nets ($bulks)"
    }
    set bar [expr {$side eq "east" ? [list $x $bar_low [expr {$x + $bar_width}] $bar_high]
        : [list [expr {$x - $bar_width}] $bar_low $x $bar_high]}]
    rect m1 {*}$bar
    return [dict create rows $rows bar $bar bulk [lindex $bulks 0] top $y]
}

# Right edge of a row column that reaches east from tap bars at x = 0.
proc lnalayout::column_reach {instances} {
    set reach 0.0
    foreach instance $instances {
        set cell [crescent::mos_name [crescent::mos_check [lnasizes::mos $instance]]]
        set bounds [crescent::bounds $cell]
        set B [cell_port $cell B]
        set reach [expr {max($reach, [lindex $bounds 2] - [lindex $B 0])}]
    }
    return $reach
}

# The pnp unit of an instance: the kit's emitter size named in the model,
# and nine units as the array has.
proc lnalayout::pnp_parameters {instance} {
    if {![regexp {^sky130_fd_pr__pnp_05v5_w(\d+)p(\d+)l\1p\2$} [dict get $instance model] -> whole part]} {
        error "lnalayout: [dict get $instance name] ([dict get $instance model]) is not a square pnp_05v5"
    }
    set units [lnasizes::setting $instance m 1]
    if {$units != 9} {
        error "lnalayout: [dict get $instance name] has $units units; the pnp array has nine"
    }
    return [list unit [expr {double("$whole.$part")}]]
}

proc lnalayout::serpentine_cell {chain} {
    return [crescent::xres_serpentine_draw [list width [dict get $chain width] \
        length [dict get $chain length] segments [dict get $chain segments]]]
}

# A chain by its end nets, in either order.
proc lnalayout::chain {chains a b} {
    foreach chain $chains {
        if {[dict get $chain ends] in [list [list $a $b] [list $b $a]]} {
            return $chain
        }
    }
    error "lnalayout: no resistor chain between $a and $b"
}

# The pad of a chain's end on a net: P is the first net of the chain.
proc lnalayout::chain_pad {chain net} {
    lassign [dict get $chain ends] first second
    if {$net eq $first} { return P }
    if {$net eq $second} { return N }
    error "lnalayout: chain [dict get $chain names] does not end on $net"
}

proc lnalayout::bias_cells {sizes} {
    variable n_rows
    variable p_rows
    set circuit [dict get $sizes bias]
    foreach name [concat $n_rows $p_rows] {
        crescent::mos_draw [lnasizes::mos [lnasizes::instance $circuit $name]]
    }
    crescent::pnp_array_draw [pnp_parameters [lnasizes::instance $circuit xq1]]
    foreach chain [lnasizes::serpentines $circuit] {
        serpentine_cell $chain
    }
    mim_units [lnasizes::instance $circuit xcb1] 2
    mim_units [lnasizes::instance $circuit xccas] 2 1 4
}

# A mim_array of a netlist line's units, or of one of several equal parts
# of them, in the given number of columns: drawn, or only named once it is
# drawn.
proc lnalayout::mim_units {instance columns {draw 1} {parts 1}} {
    set mim [lnasizes::mim $instance]
    set units [dict get $mim units]
    if {$units % $parts} {
        error "lnalayout: [dict get $instance name] has $units units, which $parts parts do not split"
    }
    set units [expr {$units / $parts}]
    if {$units % $columns} {
        error "lnalayout: [dict get $instance name] has $units units, which $columns columns do not split"
    }
    set parameters [list rows [expr {$units / $columns}] columns $columns \
        w [dict get $mim w] l [dict get $mim l] bus $::lnalayout::cap_bus]
    if {$draw} {
        return [crescent::mim_array_draw $parameters]
    }
    return [crescent::mim_array_name [crescent::mim_array_check $parameters]]
}

proc lnalayout::bias_block {sizes} {
    variable n_rows
    variable p_rows
    variable track_pitch
    variable track_width
    set circuit [dict get $sizes bias]

    # every instance of the netlist is drawn once
    set chains [lnasizes::serpentines $circuit]
    set claimed [concat $n_rows $p_rows xq1 xcb1 xccas]
    foreach chain $chains {
        lappend claimed {*}[dict get $chain names]
    }
    set names [lmap instance [dict get $circuit instances] {dict get $instance name}]
    foreach name $names {
        if {[llength [lsearch -all -exact $claimed $name]] != 1} {
            error "lnalayout: bias.spice instance $name is not placed exactly once"
        }
    }
    foreach name $claimed {
        if {$name ni $names} {
            error "lnalayout: the layout places $name, which bias.spice does not hold"
        }
    }

    set n_list [lmap name $n_rows {lnasizes::instance $circuit $name}]
    set p_list [lmap name $p_rows {lnasizes::instance $circuit $name}]
    set pnp_cell [crescent::pnp_array_name [crescent::pnp_array_check [pnp_parameters [lnasizes::instance $circuit xq1]]]]
    set core_chain [chain $chains rtop vss]
    set cas_chain [chain $chains vcas vb1]
    set core_cell [serpentine_cell $core_chain]
    set cas_cell [serpentine_cell $cas_chain]

    # tracks
    set n_nets {emitter rtop tail vb1 vss start core pgate vcas}
    set p_nets {vcas pgate core start vdd pull1 pull2 pull3}
    set x0_n [expr {[column_reach $n_list] + 1.5}]
    set n_tracks [track_set $n_nets $x0_n]
    set x0_p [expr {$x0_n + [llength $n_nets] * $track_pitch + 1.0}]
    set p_tracks [track_set $p_nets $x0_p]
    set p_edge [expr {$x0_p + [llength $p_nets] * $track_pitch + 1.5 + [column_reach $p_list]}]

    crescent::begin_cell lna_bias
    set n_column [row_column $n_list east 0.0 0.0 $n_tracks]
    set p_column [row_column $p_list west $p_edge 0.0 $p_tracks]
    set top [expr {max([dict get $n_column top], [dict get $p_column top])}]

    # joins under the rows on m4: shared nets, then each tap bar to its net
    set y -1.5
    foreach net {vcas pgate core start} {
        lassign [dict get $n_tracks $net] nx1 nx2
        lassign [dict get $p_tracks $net] px1 px2
        set band [list [expr {$y - 1.0}] $y]
        rect m4 $nx1 {*}[lindex $band 0] $px2 [lindex $band 1]
        stack m3 m4 [list $nx1 {*}[lindex $band 0] $nx2 [lindex $band 1]]
        stack m3 m4 [list $px1 {*}[lindex $band 0] $px2 [lindex $band 1]]
        set y [expr {$y - 2.0}]
    }
    foreach column [list $n_column $p_column] tracks [list $n_tracks $p_tracks] side {east west} {
        lassign [dict get $column bar] bx1 by1 bx2 by2
        set net [dict get $column bulk]
        lassign [dict get $tracks $net] tx1 tx2
        set low [expr {$y - 1.0}]
        rect m1 $bx1 $low $bx2 $by1
        if {$side eq "east"} {
            set pad [list [expr {$bx1 - 2.0}] $low $bx2 $y]
            set via [list [expr {$bx1 - 2.0}] $low [expr {$bx1 - 0.2}] $y]
            rect m4 [lindex $via 0] $low $tx2 $y
        } else {
            set pad [list $bx1 $low [expr {$bx2 + 2.0}] $y]
            set via [list [expr {$bx2 + 0.2}] $low [expr {$bx2 + 2.0}] $y]
            rect m4 $tx1 $low [lindex $via 2] $y
        }
        rect m1 {*}$pad
        stack m1 m4 $via
        stack m3 m4 [list $tx1 $low $tx2 $y]
        set y [expr {$y - 2.0}]
    }
    set channel_bottom [expr {$y - 1.0}]
    set n_bar [dict get $n_column bar]

    # pnp under the west column: its collector ring meets the west tap bar,
    # its base joins the collector over the top, its emitters reach the
    # emitter track
    set pnp_bounds [crescent::bounds $pnp_cell]
    set pnp_height [expr {[lindex $pnp_bounds 3] - [lindex $pnp_bounds 1]}]
    set pnp_top [expr {$channel_bottom - 2.0}]
    set pnp [place $pnp_cell [lindex $n_bar 0] [expr {$pnp_top - $pnp_height}] {} xq1]
    rect m1 [lindex $n_bar 0] [expr {$pnp_top - 1.0}] [lindex $n_bar 2] $channel_bottom
    set base [port_box $pnp B]
    rect m1 [expr {[lindex $base 0] - 1.5}] [expr {[lindex $base 3] - 0.5}] \
        [expr {[lindex $base 2] + 1.5}] [expr {[lindex $base 3] + 1.0}]
    lassign [dict get $n_tracks emitter] ex1 ex2
    set e8 [port_box $pnp E8]
    lassign [centre $e8] - ey
    set e8_band [list [lindex $e8 0] [expr {$ey - 0.5}] $ex2 [expr {$ey + 0.5}]]
    rect m2 {*}$e8_band
    stack m2 m3 [list $ex1 [lindex $e8_band 1] $ex2 [lindex $e8_band 3]]
    set e1 [port_box $pnp E1]
    stack m2 m3 $e1
    rect m3 [lindex $e1 0] [lindex $e1 1] $ex2 [lindex $e1 3]

    # serpentines under the east column, their pads reaching west on m2
    set x [expr {[lindex [dict get $p_tracks pull3] 1] + 3.0}]
    set elements_low [expr {$pnp_top - $pnp_height}]
    set y [expr {$pnp_top - 3.0}]
    foreach chain [list $core_chain $cas_chain] cell [list $core_cell $cas_cell] instance {xr xrcas} {
        set bounds [crescent::bounds $cell]
        set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
        set placement [place $cell $x [expr {$y - $height}] {} $instance]
        set stub_y [expr {$y - $height - 1.5}]
        foreach pad {P N} net [dict get $chain ends] {
            set box [port_box $placement $pad]
            set tracks [expr {[dict exists $n_tracks $net] ? $n_tracks : $p_tracks}]
            lassign [dict get $tracks $net] tx1 tx2
            if {[lindex $box 1] < $y - $height + 1e-6} {
                # a pad on the bottom edge reaches down to its own stub
                rect m1 [lindex $box 0] $stub_y [lindex $box 2] [lindex $box 3]
                set band [list [lindex $box 0] $stub_y [lindex $box 2] [expr {$stub_y + 0.6}]]
                set stub_y [expr {$stub_y - 1.5}]
            } else {
                set band [list [lindex $box 0] [lindex $box 1] [lindex $box 2] [expr {[lindex $box 1] + 0.6}]]
            }
            stack m1 m2 $band
            rect m2 $tx1 [lindex $band 1] [lindex $band 2] [lindex $band 3]
            stack m2 m3 [list $tx1 [lindex $band 1] $tx2 [lindex $band 3]]
        }
        set elements_low [expr {min($elements_low, $stub_y)}]
        set x [expr {$x + [lindex $bounds 2] - [lindex $bounds 0] + 3.0}]
    }

    # tracks from the bottom of the block to the top of the rows, the
    # block's ports at their bottom ends
    set bottom [expr {$elements_low - 2.0}]
    foreach tracks [list $n_tracks $p_tracks] {
        dict for {net track} $tracks {
            lassign $track tx1 tx2
            rect m3 $tx1 $bottom $tx2 $top
        }
    }
    foreach net {vdd vss vb1 vcas} {
        set tracks [expr {[dict exists $n_tracks $net] ? $n_tracks : $p_tracks}]
        lassign [dict get $tracks $net] tx1 tx2
        crescent::pin $net m3 $tx1 $bottom $tx2 [expr {$bottom + 1.0}]
    }
    crescent::end_cell lna_bias
    return [dict create n_tracks $n_tracks p_tracks $p_tracks bottom $bottom top $top \
        bounds [crescent::bounds lna_bias]]
}

# -----------------------------------------------------------------------------
# Top level: bias block, capacitors, supplies and ports
# -----------------------------------------------------------------------------
# A channel above M2 carries, from the bottom up, vb1, vss and vdd (met5)
# to the east and vcas. The bias block sits above the channel, Ccas and Cb1
# in a column west of it (Ccas above the channel, Cb1 below), Cin further
# west over Lg's n_in lead end, Cout east of the block, and Cdec east of
# the core under the d2 run. Every port rises to the top edge.

proc lnalayout::draw_top {sizes cells core rf} {
    variable rf_width
    variable return_width
    variable cap_bus
    variable cin_rise
    variable cout_rise
    set bias_cell lna_bias
    set bias [dict get $cells bias]
    set circuit [dict get $sizes bias]
    set m2 [dict get $core m2]
    set m2_place [dict get $core m2_place]
    set m2_top [lindex [dict get $m2_place bounds] 3]
    set lg [dict get $rf lg]
    set ld [dict get $rf ld]
    set ls [dict get $rf ls]

    # channel bands
    set y [expr {$m2_top + 2.0}]
    set band(vb1)  [list $y [expr {$y + 2.0}]]
    set band(vss)  [list [expr {$y + 3.5}] [expr {$y + 5.5}]]
    set band(vdd)  [list [expr {$y + 7.0}] [expr {$y + 12.0}]]
    set band(vcas) [list [expr {$y + 13.5}] [expr {$y + 15.5}]]
    set channel_top [expr {$y + 17.5}]

    # capacitor column and bias block
    set ccas_cell [mim_units [lnasizes::instance $circuit xccas] 2 0 4]
    set cb1_cell [mim_units [lnasizes::instance $circuit xcb1] 2 0]
    set n_in_end [port_box $lg B]
    set column_x [expr {[lindex $n_in_end 2] + 3.0}]
    set ccas_stack [mim_stack $ccas_cell {} [crescent::bounds $ccas_cell] $column_x $channel_top 4 xccas]
    set ccas [lindex [dict get $ccas_stack parts] 0]
    set cb1_height [expr {[lindex [crescent::bounds $cb1_cell] 3] - [lindex [crescent::bounds $cb1_cell] 1]}]
    set cb1 [place $cb1_cell $column_x [expr {[lindex $band(vb1) 0] - 2.0 - $cb1_height}] {} xcb1]
    set bias_x [expr {max([lindex [dict get $ccas_stack bounds] 2], [lindex [dict get $cb1 bounds] 2]) + 4.0}]
    set bias_place [place $bias_cell $bias_x $channel_top {} xbias]

    # bias pins down into their bands
    foreach net {vb1 vss vdd vcas} {
        set pin [port_box $bias_place $net]
        lassign $pin px1 py1 px2 py2
        lassign $band($net) by1 by2
        rect m3 $px1 $by1 $px2 $py2
        if {$net eq "vdd"} {
            # below the block the vdd riser widens to hold via4
            set px1 [expr {$px1 - 0.6}]
            set px2 [expr {$px2 + 0.6}]
            rect m3 $px1 $by1 $px2 [expr {$py1 - 1.0}]
            stack m3 m5 [list $px1 $by1 $px2 $by2]
        } else {
            stack m3 m4 [list $px1 $by1 $px2 $by2]
        }
        set pin_x($net) [list $px1 $px2]
    }

    # vb1: Cb1's top plate bus up into its band, band to the bias pin
    set bus [port_box $cb1 top]
    lassign $band(vb1) by1 by2
    rect m4 [lindex $bus 0] [lindex $bus 3] [lindex $bus 2] $by2
    rect m4 [lindex $bus 0] $by1 [lindex $pin_x(vb1) 1] $by2

    # vcas: Ccas's bus down into its band, band to M2's gate strap
    set bus [port_box $ccas top]
    lassign $band(vcas) by1 by2
    rect m4 [lindex $bus 0] $by1 [lindex $bus 2] [lindex $bus 1]
    lassign [map $m2_place [dict get $m2 G]] gx1 gy1 gx2 gy2
    rect m4 [lindex $bus 0] $by1 [lindex $pin_x(vcas) 1] $by2
    rect m3 $gx1 $gy2 $gx2 $by2
    stack m3 m4 [list $gx1 $by1 $gx2 $by2]

    # vss: both capacitor bottom plates, M2's tap bars and the bias pin
    lassign $band(vss) by1 by2
    set west [port_box $ccas bottom]
    set land_x [list [lindex $west 0] [expr {[lindex $west 0] + $cap_bus}]]
    rect m3 {*}[lindex $land_x 0] $by1 [lindex $land_x 1] [lindex $west 1]
    set west [port_box $cb1 bottom]
    rect m3 [lindex $west 0] [lindex $west 3] [expr {[lindex $west 0] + $cap_bus}] $by2
    stack m3 m4 [list [lindex $land_x 0] $by1 [lindex $land_x 1] $by2]
    set east 0.0
    foreach side {left right} {
        lassign [map $m2_place [dict get $m2 bar_$side]] bx1 bby1 bx2 bby2
        set pad [expr {$side eq "left" ? [list [expr {$bx1 - 0.2}] $by1 [expr {$bx2 + 1.5}] $by2]
            : [list [expr {$bx1 - 1.5}] $by1 [expr {$bx2 + 0.2}] $by2]}]
        rect m1 $bx1 $bby2 $bx2 $by2
        stack m1 m4 $pad
        set east [expr {max($east, [lindex $pad 2])}]
    }
    set return_x [expr {[lindex [dict get $bias_place bounds] 2] + 1.5}]
    rect m4 [lindex $land_x 0] $by1 [expr {$return_x + $return_width}] $by2

    # vdd: the band on met5 east to Ld's lead, which rises to meet it
    set vdd_end [port_box $ld A]
    lassign $band(vdd) by1 by2
    rect m5 [lindex $pin_x(vdd) 0] $by1 [lindex $vdd_end 2] $by2
    rect m5 [lindex $vdd_end 0] [lindex $vdd_end 3] [lindex $vdd_end 2] $by2

    # Ls's far end onto the ring's east side
    set ring_right [dict get $core ring_right]
    set vss_end [port_box $ls B]
    lassign $ring_right rx1 ry1 rx2 ry2
    set vss_strap [list [lindex $vss_end 0] [lindex $vss_end 1] [lindex $vss_end 2] [expr {$ry1 + 8.0}]]
    rect m4 {*}$vss_strap
    stack m1 m4 [list $rx1 [expr {$ry1 + 1.0}] $rx2 [expr {$ry1 + 8.0}]]

    # Cdec east of the core under the d2 run: its bottom plate meets the
    # vss strap, its top plate takes vdd down from Ld's lead on met5
    set cdec_cell [mim_units [lnasizes::instance [dict get $sizes lna] xcdec] 4 0 2]
    set cdec_stack [mim_stack $cdec_cell {} [crescent::bounds $cdec_cell] \
        [expr {[lindex $vss_strap 2] + 3.0}] [expr {[lindex $vss_end 1] - 5.0}] 2 xcdec]
    set cdec [lindex [dict get $cdec_stack parts] 0]
    set land [port_box $cdec bottom]
    set tie [list [lindex $land 0] [lindex $vss_end 1] [expr {[lindex $land 0] + 1.5}] [lindex $vss_end 3]]
    stack m3 m4 $tie
    rect m4 [lindex $vss_strap 0] [lindex $tie 1] [lindex $tie 2] [lindex $tie 3]
    set bus [port_box [lindex [dict get $cdec_stack parts] end] top]
    lassign $bus ux1 uy1 ux2 uy2
    set drop [list [expr {[lindex $vdd_end 2] - 5.0}] [expr {$uy2 - 5.0}] [lindex $vdd_end 2] [lindex $vdd_end 1]]
    rect m5 {*}$drop
    rect m5 [lindex $drop 0] [lindex $drop 1] $ux2 [expr {$uy2}]
    stack m4 m5 [list $ux1 [expr {$uy2 - 5.0}] $ux2 $uy2]

    # Cout above the d2 run, east of the bias block: its top plate bus
    # takes a branch of the run, its bottom plate gives rfout
    set cout_cell [dict get $cells cout]
    set d2 [port_box $ld B]
    set bus [cell_port $cout_cell top]
    set cout_bounds [crescent::bounds $cout_cell]
    set cout_x [expr {[lindex $d2 0] - 4.0 - ([lindex $bus 2] - [lindex $cout_bounds 0])}]
    set cout [place $cout_cell $cout_x [expr {[lindex $d2 3] + $cout_rise}] {} xcout]
    lassign [port_box $cout top] bx1 by1 bx2 by2
    rect m4 [expr {$bx2 - $rf_width}] [lindex $d2 1] $bx2 $by1
    rect m4 $bx1 [expr {$by1 - 0.5}] $bx2 [expr {$by1 + 1.0}]

    # Cin straight above Lg's n_in lead end, turned so that its bottom plate
    # land lies over the riser
    set cin_cell [dict get $cells cin]
    set land [cell_port $cin_cell bottom]
    lassign $n_in_end nx1 ny1 nx2 ny2
    set cin_stack [mim_stack $cin_cell {flipx} $land [expr {$nx2 - $cap_bus}] [expr {$ny2 + $cin_rise}] \
        [mim_count $sizes cin] xcin]
    stack m3 m4 $n_in_end
    rect m3 $nx1 $ny1 $nx2 [expr {$ny2 + $cin_rise + $rf_width}]

    # vb1 to the gate: the serpentine sits over the g1 run, its vb1 pad
    # reaching Cb1's bus and its g1 pad the run
    set rb_cell [dict get $cells rb]
    set rb_chain [chain [lnasizes::serpentines [dict get $sizes lna]] vb1 g1]
    set g1 [port_box $lg A]
    set cb1_bus [port_box $cb1 top]
    set rb [place $rb_cell [expr {[lindex $cb1_bus 2] + 3.0}] [expr {[lindex $g1 3] + 3.0}] {flipy} xrb]
    set pad [port_box $rb [chain_pad $rb_chain vb1]]
    stack m1 m4 $pad
    rect m4 [lindex $cb1_bus 0] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
    set pad [port_box $rb [chain_pad $rb_chain g1]]
    stack m1 m4 $pad
    rect m4 [lindex $pad 0] [lindex $g1 3] [lindex $pad 2] [lindex $pad 3]

    return [dict create bias $bias_place ccas $ccas_stack cb1 $cb1 cin $cin_stack cout $cout cdec $cdec_stack \
        rb $rb band [array get band] vss_strap $vss_strap return_x $return_x d2 $d2 vdd_end $vdd_end]
}

# Ports up to the top edge, and labels on the inner RF nets.
proc lnalayout::draw_ports {sizes cells core rf top} {
    variable rf_width
    set bias [dict get $top bias]
    set edge 0.0
    foreach key {bias ccas cb1 cin cout} {
        set edge [expr {max($edge, [lindex [dict get $top $key bounds] 3])}]
    }
    foreach key {lg ld ls} {
        set edge [expr {max($edge, [lindex [dict get $rf $key bounds] 3])}]
    }
    set edge [expr {$edge + 2.0}]

    set cin [lindex [dict get $top cin parts] end]
    lassign [port_box $cin top] bx1 by1 bx2 by2
    set rfin [list $bx1 $by2 [expr {$bx1 + $rf_width}] $edge]
    rect m4 {*}$rfin
    rect m4 $bx1 [expr {$by2 - 1.0}] $bx2 $by2

    set cout [dict get $top cout]
    lassign [port_box $cout bottom] lx1 ly1 lx2 ly2
    set rfout [list $lx1 $ly2 [expr {$lx1 + $rf_width}] $edge]
    rect m3 {*}$rfout
    rect m3 $lx1 [expr {$ly2 - 1.0}] $lx2 $ly2

    set supplies {}
    foreach net {vdd vss} {
        set tracks [dict get $bias bounds]
        set pin [port_box $bias $net]
        lassign $pin px1 - px2 -
        set top_y [lindex [dict get $bias bounds] 3]
        rect m3 $px1 [expr {$top_y - 1.0}] $px2 [expr {$top_y + 2.0}]
        set box [list [expr {($px1 + $px2) / 2.0 - 2.5}] [expr {$top_y + 2.0}] [expr {($px1 + $px2) / 2.0 + 2.5}] $edge]
        if {$net eq "vdd"} {
            rect m3 {*}$box
        }
        dict set supplies $net $box
    }

    # output stabiliser east of rfout near the edge: its rfout pad joins the
    # port wire on m3, its vss pad the vss wires on m4 across it
    set stab_cell [dict get $cells stab]
    set stab_chain [chain [lnasizes::serpentines [dict get $sizes lna]] rfout vss]
    set stab [place $stab_cell [expr {[lindex $rfout 2] + 4.0}] [expr {$edge - 20.0}] {} xrstab]
    set pad [port_box $stab [chain_pad $stab_chain rfout]]
    stack m1 m3 $pad
    rect m3 [lindex $rfout 2] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
    set pad [port_box $stab [chain_pad $stab_chain vss]]
    stack m1 m4 $pad
    # the bias block's vss wire ends at the stabiliser's feed; the port is
    # on the return from Ls
    set vss_box [lreplace [dict get $supplies vss] 3 3 [lindex $pad 3]]
    rect m3 {*}$vss_box
    rect m4 [lindex $vss_box 0] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
    stack m3 m4 [list [lindex $vss_box 0] [lindex $pad 1] [lindex $vss_box 2] [lindex $pad 3]]

    set vss_port [vss_return $top $edge]
    vdd_return $top $edge [dict get $supplies vdd]

    foreach {name role box} [list rfin m4 $rfin rfout m3 $rfout \
            vdd m3 [dict get $supplies vdd] vss m4 $vss_port] {
        lassign $box x1 y1 x2 y2
        crescent::pin $name $role $x1 [expr {$y2 - 2.0}] $x2 $y2
    }
    return $edge
}

# Ls carries M1's whole current to ground, and every ohm between its far end
# and the port lifts M1's source above the bias reference's. The return
# runs on m4 up the strap, over Cdec and east of the bias block to the
# port, taking the channel's vss band and the stabiliser's feed on the way.
# It dips to m3 only under the d2 run: with m3 beside Cdec's plates and up
# the riser, Magic 8.3.629's full DRC ended with a segmentation fault in
# about one run of five. Returns the port wire.

proc lnalayout::vss_return {top edge} {
    variable return_width
    lassign [dict get $top vss_strap] sx1 sy1 sx2 sy2
    set cdec_top [lindex [dict get $top cdec bounds] 3]
    lassign [dict get $top d2] - run_y1 - run_y2
    set jog_y1 [expr {$cdec_top + 5.0}]
    set jog_y2 [expr {$jog_y1 + $return_width}]
    set x1 [dict get $top return_x]
    set x2 [expr {$x1 + $return_width}]

    rect m4 $sx1 $sy1 $sx2 $jog_y2
    rect m4 $sx1 $jog_y1 $x2 $jog_y2

    # under the d2 run on m3
    set below [expr {$run_y1 - 1.5}]
    set above [expr {$run_y2 + 1.5}]
    rect m4 $x1 $jog_y1 $x2 $below
    stack m3 m4 [list $x1 [expr {$below - 3.0}] $x2 $below]
    rect m3 $x1 [expr {$below - 3.0}] $x2 [expr {$above + 3.0}]
    stack m3 m4 [list $x1 $above $x2 [expr {$above + 3.0}]]
    set riser [list $x1 $above $x2 $edge]
    rect m4 {*}$riser
    return $riser
}

# vdd from the channel's met5 band, where Ld's lead takes it, straight up
# over the vss return and west along the edge onto the port wire. The bias
# block's own vdd track is 0.8 um wide and about 9 ohm long.
proc lnalayout::vdd_return {top edge port} {
    variable return_width
    set x1 [dict get $top return_x]
    set x2 [expr {$x1 + $return_width}]
    lassign [dict get [dict get $top band] vdd] by1 by2
    lassign $port px1 py1 px2 py2
    set jog_y2 [expr {$edge - 4.0}]
    set jog_y1 [expr {$jog_y2 - $return_width}]
    rect m5 $x1 $by1 $x2 $jog_y2
    rect m5 $px1 $jog_y1 $x2 $jog_y2
    stack m3 m5 [list $px1 $jog_y1 $px2 $jog_y2]
}

# Labels on the inner nets, named as in the schematic.
proc lnalayout::draw_labels {core rf top} {
    set lg [dict get $rf lg]
    set ld [dict get $rf ld]
    set ls [dict get $rf ls]
    crescent::net_label g1   m4 {*}[port_box $lg A]
    crescent::net_label n_in m4 {*}[port_box $lg B]
    crescent::net_label d2   m4 {*}[port_box $ld B]
    crescent::net_label s1   m5 {*}[port_box $ls A]
    crescent::net_label x1   m3 {*}[dict get $core x1]
    array set band [dict get $top band]
    foreach net {vcas vb1} {
        set pin [port_box [dict get $top bias] $net]
        crescent::net_label $net m3 [lindex $pin 0] [lindex $band($net) 0] [lindex $pin 2] [lindex $band($net) 1]
    }
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
# The cells are saved as .mag files; lna/write_gds.tcl writes the GDS in a
# Magic session of its own.

proc lnalayout::main {} {
    variable root
    set crescent::outdir [file join $root build mag]
    set sizes [sizes]
    set cells [draw_cells $sizes]
    set core  [draw_core $cells]
    set rf    [draw_rf $cells $core]
    set top   [draw_top $sizes $cells $core $rf]
    draw_ports $sizes $cells $core $rf $top
    draw_labels $core $rf $top
    crescent::end_cell lna
    return [crescent::bounds lna]
}

# A Tcl error leaves Magic at its prompt with exit status 0, so the run is
# guarded and a failure exits with status 1.
if {[catch {
    package require crescent
    set bounds [lnalayout::main]
} message]} {
    puts stderr "layout.tcl: $message"
    exit 1
}
puts "layout.tcl: lna drawn, [format {%.1f by %.1f um} \
    [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
exit 0
