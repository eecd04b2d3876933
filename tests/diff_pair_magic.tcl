# =============================================================================
# diff_pair_magic.tcl      ports and gate contacts of diff_pair cells
# =============================================================================
# Run in Magic in batch from any folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/diff_pair_magic.tcl
#
# The last line is "crescent-test: pass" only when every check passed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root tests magic_common.tcl]

# -----------------------------------------------------------------------------
# Paint and ports of one cell
# -----------------------------------------------------------------------------

# Rectangles of the cell's own paint of one role, in nm, read from its .mag
# file.
proc role_rects {path role} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set wanted [tech layers [crescent::tech::layer $role]]
    set unit [lambda_nm]
    set scale 1.0
    set keep 0
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> n d]} {
            set scale [expr {double($n) / $d}]
        } elseif {[regexp {^<<\s*(\S+)\s*>>} $line -> type]} {
            set keep [expr {[tech layers $type] eq $wanted}]
        } elseif {$keep && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend result [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale * $unit)}}]
        }
    }
    return $result
}

proc port_names {cell} {
    select clear
    load $cell -silent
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

# Poly contacts inside the row must sit above A fingers and below B fingers,
# one on each finger.
proc check_case {overrides} {
    set before [llength $::failures]
    set parameters [crescent::diff_pair_check $overrides]
    set cell [crescent::diff_pair_draw $parameters]
    set again [crescent::diff_pair_draw $parameters]
    expect "$cell: a second draw returns the same cell (got '$again')" {$again eq $cell}

    set names [port_names $cell]
    expect "$cell: ports are DA DB GA GB S B (got '$names')" {$names eq {DA DB GA GB S B}}

    set geometry [crescent::diff_pair_geometry $parameters]
    set fingers [dict get [crescent::diff_pair_pattern [dict get $parameters nf]] fingers]
    set l  [expr {round([dict get $parameters l] * 1000)}]
    set w  [expr {round([dict get $parameters w] * 1000)}]
    set right [expr {round([dict get $geometry diff_right] * 1000)}]
    set centres [lmap x [dict get $geometry gates] {expr {round($x * 1000) + $l / 2.0}}]

    set found [dict create top {} bottom {}]
    foreach rect [role_rects [file join $crescent::outdir $cell.mag] polyc] {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= 0 || $x1 >= $right} { continue }
        set side [expr {$y1 >= $w ? "top" : "bottom"}]
        set j [lsearch -exact $centres [expr {($x1 + $x2) / 2.0}]]
        expect "$cell: poly contact at $rect lies on a finger" {$j >= 0}
        dict lappend found $side $j
    }
    foreach {side owner} {top A bottom B} {
        set expected [lsearch -all -exact $fingers $owner]
        set got [lsort -integer [dict get $found $side]]
        expect "$cell: $side contacts on the $owner fingers '$expected' (got '$got')" {$got eq $expected}
    }

    if {[llength $::failures] == $before} {
        puts "crescent-test: ok   $cell: ports $names, A contacted at the top, B at the bottom"
    }
}

if {[catch {
    package require crescent
    set scratch [scratch_folder]
    set crescent::outdir $scratch

    check_case {device pfet_01v8_lvt w 4 l 0.5 nf 4}
    check_case {device nfet_01v8 w 2 l 0.15 nf 8}
} message]} {
    lappend failures $message
    puts "crescent-test: FAIL [string map {\n { }} $message]"
}
if {[info exists scratch]} {
    file delete -force $scratch
}

finish
