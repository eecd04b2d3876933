# =============================================================================
# guard_ring_magic.tcl     ring geometry of the guard_ring primitive
# =============================================================================
# Run in Magic in batch from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/guard_ring_magic.tcl
#
# The rings are read back from their saved .mag files. The expected sides
# are computed here from the inner cell's bounding box and the parameters,
# not with the primitive's own procedures, and a ring with a slice cut out
# of each layer in turn must fail. The last line is "crescent-test: pass"
# only when every check passed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root tests magic_common.tcl]

# -----------------------------------------------------------------------------
# Paint of one cell, read from its .mag file
# -----------------------------------------------------------------------------

# Rectangles of the cell's own paint, by Magic type, in nm.
proc mag_rects {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit [lambda_nm]
    set scale 1.0
    set type {}
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> n d]} {
            set scale [expr {double($n) / $d}]
        } elseif {[regexp {^<<\s*(\S+)\s*>>} $line -> type]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [expr {round($value * $scale * $unit)}]
            }
            dict lappend result $type $rect
        }
    }
    return $result
}

# The rectangles whose type is one of the roles' types.
proc group {rects roles} {
    set canonical {}
    foreach role $roles {
        lappend canonical [tech layers [crescent::tech::layer $role]]
    }
    set result {}
    dict for {type list} $rects {
        if {[tech layers $type] in $canonical} {
            lappend result {*}$list
        }
    }
    return $result
}

proc nm {box} {
    return [lmap value $box {expr {round($value * 1000)}}]
}

# 1 when the rectangles cover the target completely.
proc covered {rects target} {
    lassign $target tx1 ty1 tx2 ty2
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] { if {$x > $tx1 && $x < $tx2} { lappend xs $x } }
        foreach y [list $y1 $y2] { if {$y > $ty1 && $y < $ty2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} { return 0 }
        }
    }
    return 1
}

# The rectangles with the parts inside the slice taken away.
proc cut_slice {rects slice} {
    lassign $slice sx1 sy1 sx2 sy2
    set result {}
    foreach rect $rects {
        if {![overlaps $rect $slice]} {
            lappend result $rect
            continue
        }
        lassign $rect x1 y1 x2 y2
        if {$y1 < $sy1} { lappend result [list $x1 $y1 $x2 $sy1] }
        if {$y2 > $sy2} { lappend result [list $x1 $sy2 $x2 $y2] }
        set low  [expr {max($y1, $sy1)}]
        set high [expr {min($y2, $sy2)}]
        if {$x1 < $sx1} { lappend result [list $x1 $low $sx1 $high] }
        if {$x2 > $sx2} { lappend result [list $sx2 $low $x2 $high] }
    }
    return $result
}

proc overlaps {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    return [expr {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1}]
}

proc grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Bottom, top, left and right sides of a ring of width w (nm) whose outer
# edge is the given box.
proc sides {outer w} {
    lassign $outer x1 y1 x2 y2
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2] \
    ]
}

# Problems of one contacted tap ring with the given outer box and width.
proc ring_problems {rects outer w tap tapc} {
    set problems {}
    set names {bottom top left right}
    set layers [list \
        tap [group $rects [list $tap $tapc]] \
        li  [group $rects [list li $tapc mcon]] \
        met1 [group $rects {m1 mcon}] \
    ]
    set k 0
    foreach side [sides $outer $w] {
        set name [lindex $names $k]
        dict for {layer list} $layers {
            if {![covered $list $side]} {
                lappend problems "$layer does not cover the $name side"
            }
        }
        # contact rows: their length inside the side, along the side
        lassign $side x1 y1 x2 y2
        set along_x [expr {$x2 - $x1 > $y2 - $y1}]
        set length [expr {$along_x ? $x2 - $x1 : $y2 - $y1}]
        foreach role [list $tapc mcon] {
            set run 0
            foreach rect [group $rects [list $role]] {
                if {[overlaps $rect $side]} {
                    lassign $rect rx1 ry1 rx2 ry2
                    if {$along_x} {
                        incr run [expr {min($rx2, $x2) - max($rx1, $x1)}]
                    } else {
                        incr run [expr {min($ry2, $y2) - max($ry1, $y1)}]
                    }
                }
            }
            if {$run < $length / 2} {
                lappend problems "$role row on the $name side is $run nm of $length nm"
            }
        }
        incr k
    }
    return $problems
}

# crescent::bounds leaves its cell selected, and Magic does not load another
# cell while a cell is selected, so the selection is cleared first.
proc port_names {cell} {
    select clear
    load $cell -silent
    if {[cellname list self] ne $cell} {
        error "$cell could not be loaded"
    }
    box values 0 0 0 0
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

proc check_case {label mos overrides} {
    set before [llength $::failures]
    set inner [crescent::mos_draw $mos]
    set parameters [crescent::guard_ring_check [dict merge [list cell $inner] $overrides]]
    set ring [crescent::guard_ring_draw $parameters]
    set path [file join $crescent::outdir $ring.mag]
    set rects [mag_rects $path]

    set w [expr {round([dict get $parameters width] * 1000)}]
    set c [expr {round([dict get $parameters clearance] * 1000)}]
    set box [nm [crescent::bounds $inner]]

    # p+ tap ring at the clearance from the inner bounding box
    set outer [grow $box [expr {$c + $w}]]
    foreach problem [ring_problems $rects $outer $w ptap ptapc] {
        expect "$label: p-tap ring has no fault (found: $problem)" 0
    }
    set inside [lmap rect [group $rects {ptap ptapc ntap ntapc li}] {
        if {![overlaps $rect [grow $box $c]]} { continue }
        set rect
    }]
    expect "$label: no tap or li lies in the clearance (found: $inside)" {$inside eq {}}

    # n+ tap ring in an n-well ring
    if {[dict get $parameters nwell]} {
        set taps [group $rects {ntap ntapc}]
        expect "$label: an n-tap ring is drawn" {[llength $taps] > 0}
        if {[llength $taps]} {
            set n_outer [lindex $taps 0]
            foreach rect $taps {
                lassign $rect x1 y1 x2 y2
                lassign $n_outer ox1 oy1 ox2 oy2
                set n_outer [list [expr {min($x1, $ox1)}] [expr {min($y1, $oy1)}] \
                    [expr {max($x2, $ox2)}] [expr {max($y2, $oy2)}]]
            }
            foreach problem [ring_problems $rects $n_outer $w ntap ntapc] {
                expect "$label: n-tap ring has no fault (found: $problem)" 0
            }
            set enclosure [expr {round([crescent::tech::rule nwell_enc_ntap] * 1000)}]
            set wells [group $rects {nwell}]
            foreach side [sides [grow $n_outer $enclosure] [expr {$w + 2 * $enclosure}]] {
                expect "$label: n-well encloses the n-tap side $side" {[covered $wells $side]}
            }
            set ptap_space [expr {round([crescent::tech::rule nwell_ptap_space] * 1000)}]
            set well_space [expr {round([crescent::tech::rule nwell_space] * 1000)}]
            set near_ring {}
            set near_cell {}
            foreach rect $wells {
                if {[overlaps $rect [grow $outer $ptap_space]]} { lappend near_ring $rect }
                if {[overlaps $rect [grow $box $well_space]]} { lappend near_cell $rect }
            }
            expect "$label: n-well keeps its space to the p-tap ring (found: $near_ring)" {$near_ring eq {}}
            expect "$label: n-well keeps its space to the inner cell (found: $near_cell)" {$near_cell eq {}}
        }
    }

    # ports: the inner cell's, in order, then the ring nets
    set expected [port_names $inner]
    foreach key {net nwell_net} {
        if {$key eq "nwell_net" && ![dict get $parameters nwell]} { continue }
        set net [dict get $parameters $key]
        if {$net ni $expected} { lappend expected $net }
    }
    set names [port_names $ring]
    expect "$label: ports are '$expected' (got '$names')" {$names eq $expected}

    if {[llength $::failures] == $before} {
        puts "crescent-test: ok   $label: $ring, ports $names"
    }
    return [list $ring $rects $outer $w]
}

if {[catch {
    package require crescent
    set scratch [scratch_folder]
    set crescent::outdir $scratch

    # a cell that is not drawn is refused in Magic
    set status [catch {crescent::guard_ring_check {cell nokit_cell}} message]
    expect "a cell that is not drawn is refused (got: $message)" \
        {$status == 1 && [string match "*cell = 'nokit_cell' is not drawn*" $message]}

    lassign [check_case "nfet with taps" {} {}] ring rects outer w
    check_case "nfet without taps" {nf 2 dummies 0 tap 0} {}
    check_case "nfet with n-well ring" {} {nwell 1 nwell_net VDD}
    check_case "pfet, wide ring" {device pfet_01v8} {net VSS width 0.41 clearance 0.5}

    # a slice cut out of one layer of the first ring must be found
    lassign $outer ox1 oy1 ox2 oy2
    set middle [expr {($oy1 + $oy2) / 2}]
    set slice [list [expr {$ox1 - 100}] [expr {$middle - 50}] [expr {$ox1 + $w + 100}] [expr {$middle + 50}]]
    foreach {layer roles} {tap {ptap ptapc} li {li ptapc mcon} met1 {m1 mcon}} {
        set types [lmap role $roles {tech layers [crescent::tech::layer $role]}]
        set cut {}
        dict for {type list} $rects {
            if {[tech layers $type] in $types} {
                set list [cut_slice $list $slice]
            }
            dict set cut $type $list
        }
        set problems [ring_problems $cut $outer $w ptap ptapc]
        set found [expr {[lsearch -exact $problems "$layer does not cover the left side"] >= 0}]
        expect "a slice cut out of the $layer of $ring is found ($problems)" {$found}
    }
} message]} {
    lappend failures $message
    puts "crescent-test: FAIL [string map {\n { }} $message]"
}
if {[info exists scratch]} {
    file delete -force $scratch
}

finish
