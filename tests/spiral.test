# =============================================================================
# spiral.test              parameter checks and geometry of the spiral
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

proc check {overrides} {
    return [dict get [crescent::spiral_check $overrides] turns]
}

proc geometry {overrides} {
    return [crescent::spiral_geometry [crescent::spiral_check $overrides]]
}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test spiral-width-1 {width at the met5 minimum passes} {
    check {turns 2 diameter 100 width 1.6 spacing 2}
} 2

test spiral-width-2 {width just under the met5 minimum fails} -body {
    check {turns 2 diameter 100 width 1.58 spacing 2}
} -returnCodes error -match glob -result {*width = 1.58 is under its minimum 1.6*}

test spiral-spacing-1 {spacing at the met5 minimum passes} {
    check {turns 2 diameter 100 width 4 spacing 1.6}
} 2

test spiral-spacing-2 {spacing just under the met5 minimum fails} -body {
    check {turns 2 diameter 100 width 4 spacing 1.58}
} -returnCodes error -match glob -result {*spacing = 1.58 is under its minimum 1.6*}

test spiral-turns-1 {one turn passes} {
    check {turns 1 diameter 60 width 2 spacing 2}
} 1

test spiral-turns-2 {zero turns fail} -body {
    check {turns 0}
} -returnCodes error -match glob -result {*turns = 0 is under its minimum 1*}

test spiral-turns-3 {a fractional turn count fails} -body {
    check {turns 2.5}
} -returnCodes error -match glob -result {*turns = '2.5' is not an integer*}

# The last segment must hold the via pad and one width of winding, 20 um at
# w = 10 um. At 3 turns and s = 2 um it is 20.0 um at a 111.46 um diameter
# and 19.995 um at 111.44 um.
test spiral-inner-1 {inner diameter at the limit passes} {
    check {turns 3 diameter 111.46 width 10 spacing 2}
} 3

test spiral-inner-2 {inner diameter just past the limit fails} -body {
    check {turns 3 diameter 111.44 width 10 spacing 2}
} -returnCodes error -match glob -result {*spiral parameter diameter = 111.44 closes*}

test spiral-inner-3 {turns that overrun the diameter fail} -body {
    check {turns 5 diameter 100 width 10 spacing 2}
} -returnCodes error -match glob -result {*diameter = 100 is under its minimum 116*}

test spiral-lead-1 {a lead shorter than the width fails} -body {
    check {width 10 lead 8}
} -returnCodes error -match glob -result {*lead = 8 is under its minimum 10*}

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test spiral-bad-1 {a non-numeric diameter fails} -body {
    check {diameter large}
} -returnCodes error -match glob -result {*diameter = 'large' is not a number*}

test spiral-bad-2 {a width whose half is off the 5 nm grid fails} -body {
    check {width 10.005}
} -returnCodes error -match glob -result {*width = 10.005 is off the 0.01 um grid*}

test spiral-bad-3 {an unknown parameter fails} -body {
    check {radius 100}
} -returnCodes error -match glob -result {*spiral has no parameter 'radius'*}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

test spiral-name-1 {cell name from the parameters} {
    crescent::spiral_name [crescent::spiral_check {turns 4 diameter 230 width 8 spacing 2}]
} crescent_spiral_n4_d230_w8_s2

test spiral-geometry-1 {inner diameter of 3 turns, 200 um, w 10 um, s 2 um} {
    expr {[dict get [geometry {turns 3 diameter 200 width 10 spacing 2}] inner_diameter] == 132}
} 1

test spiral-geometry-2 {every outline edge is orthogonal or at exactly 45 degrees} {
    set outline [dict get [geometry {turns 3 diameter 200 width 10 spacing 2}] outline]
    set bad 0
    foreach a $outline b [concat [lrange $outline 1 end] [lrange $outline 0 0]] {
        set dx [expr {abs([lindex $b 0] - [lindex $a 0])}]
        set dy [expr {abs([lindex $b 1] - [lindex $a 1])}]
        if {$dx > 1e-9 && $dy > 1e-9 && abs($dx - $dy) > 1e-9} { incr bad }
    }
    set bad
} 0

test spiral-geometry-3 {every vertex lies on the 5 nm grid} {
    set geometry [geometry {turns 4 diameter 230 width 8 spacing 2}]
    set bad 0
    foreach vertex [concat [dict get $geometry outline] {*}[dict get $geometry joints]] {
        foreach value $vertex {
            set steps [expr {$value / 0.005}]
            if {abs($steps - round($steps)) > 1e-6} { incr bad }
        }
    }
    set bad
} 0

# A regular octagon of apothem a has perimeter 16 a tan(22.5 deg), so three
# turns at centre-line apothems 95, 83 and 71 um run 1650.3 um. The gap at
# the terminals and the steps between turns change that by under 2 %.
test spiral-geometry-4 {centre-line length against the octagon perimeters} {
    set length [dict get [geometry {turns 3 diameter 200 width 10 spacing 2}] length]
    set perimeters [expr {16 * tan(acos(-1) / 8) * (95 + 83 + 71)}]
    expr {abs($length - $perimeters) / $perimeters < 0.02}
} 1

test spiral-geometry-5 {joints take the slope -1 diagonals, about a quarter of the body} {
    set geometry [geometry {turns 3 diameter 200 width 10 spacing 2}]
    set share [expr {[dict get $geometry rm5_length] / [dict get $geometry body_length]}]
    list [llength [dict get $geometry joints]] [expr {$share > 0.70 && $share < 0.80}]
} {6 1}

test spiral-name-2 {a cell name reads back to its parameters} {
    set parameters [crescent::spiral_parse_name crescent_spiral_n4_d230_w8_s2_l12]
    lmap key {turns diameter width spacing lead} {dict get $parameters $key}
} {4 230 8 2 12}

test spiral-name-3 {a name that is not a spiral fails} -body {
    crescent::spiral_parse_name crescent_mim_r3_c3_w10_l10
} -returnCodes error -match glob -result {*is not a spiral cell name*}

test spiral-name-4 {a name with a default written out fails} -body {
    crescent::spiral_parse_name crescent_spiral_n4_d230_w8_s2_l10
} -returnCodes error -match glob -result {*is not the canonical name*}

cleanupTests
