# =============================================================================
# diff_pair.test           checks and finger pattern of diff_pair
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

proc check {overrides} {
    return [dict get [crescent::diff_pair_check $overrides] device]
}

# Mean finger index of one device.
proc centroid {fingers owner} {
    set sum 0
    set count 0
    set j 0
    foreach finger $fingers {
        if {$finger eq $owner} {
            incr sum $j
            incr count
        }
        incr j
    }
    return [expr {double($sum) / $count}]
}

# Drain stripes that touch a finger of the other device.
proc shared_drains {pattern} {
    set stripes [dict get $pattern stripes]
    set fingers [dict get $pattern fingers]
    set shared {}
    set k 0
    foreach stripe $stripes {
        if {$stripe ne "S"} {
            set owner [string index $stripe 1]
            foreach j [list [expr {$k - 1}] $k] {
                if {$j >= 0 && $j < [llength $fingers] && [lindex $fingers $j] ne $owner} {
                    lappend shared $k
                }
            }
        }
        incr k
    }
    return $shared
}

# -----------------------------------------------------------------------------
# Sizes at and just past the kit limits
# -----------------------------------------------------------------------------

test diff_pair-nf-1 {four fingers per device pass} {
    check {nf 4}
} nfet_01v8

test diff_pair-nf-2 {zero fingers fail} -body {
    check {nf 0}
} -returnCodes error -match glob -result {*nf = 0 is under its minimum 4*}

test diff_pair-nf-3 {six fingers per device fail} -body {
    check {nf 6}
} -returnCodes error -match glob -result {*nf = 6 must be a multiple of 4*}

test diff_pair-nf-5 {two fingers per device fail} -body {
    check {nf 2}
} -returnCodes error -match glob -result {*nf = 2 is under its minimum 4*}

test diff_pair-nf-6 {eight fingers per device pass} {
    check {nf 8}
} nfet_01v8

test diff_pair-nf-4 {a fractional finger count fails} -body {
    check {nf 2.5}
} -returnCodes error -match glob -result {*nf = '2.5' is not an integer*}

test diff_pair-w-1 {finger width at the minimum passes} {
    check {w 0.42}
} nfet_01v8

test diff_pair-w-2 {finger width just under the minimum fails} -body {
    check {w 0.415}
} -returnCodes error -match glob -result {*w = 0.415 is under its minimum 0.42*}

test diff_pair-l-1 {length at the minimum passes} {
    check {l 0.15}
} nfet_01v8

test diff_pair-l-2 {length just under the minimum fails} -body {
    check {l 0.145}
} -returnCodes error -match glob -result {*l = 0.145 is under its minimum 0.15*}

test diff_pair-l-3 {lvt pfet length at its own minimum passes} {
    check {device pfet_01v8_lvt l 0.35}
} pfet_01v8_lvt

test diff_pair-l-4 {lvt pfet length just under its own minimum fails} -body {
    check {device pfet_01v8_lvt l 0.345}
} -returnCodes error -match glob -result {*l = 0.345 is under its minimum 0.35*}

# A via2 of 0.28 um with 0.025 um of met3 on each side needs 0.33 um.
test diff_pair-strap-1 {source strap at its minimum passes} {
    check {strap 0.33}
} nfet_01v8

test diff_pair-strap-2 {source strap just under its minimum fails} -body {
    check {strap 0.325}
} -returnCodes error -match glob -result {*strap = 0.325 is under its minimum 0.33*}

# -----------------------------------------------------------------------------
# Latch-up reach of the end taps
# -----------------------------------------------------------------------------
# The finger pitch is L + 0.63 um and the two one-column end stripes save
# 0.68 um, so the diffusion is 2 nf (L + 0.63) - 0.05 um long. The tap
# contact lies L + 1.24 um out from it, which puts the row centre
# nf (L + 0.63) + L + 1.215 um from a tap contact. At nf = 16 that is 13.845
# um at L = 0.15 um, 14.865 um at L = 0.21 um and 14.950 um at L = 0.215 um,
# and at nf = 20 and L = 0.15 um it is 16.965 um.

test diff_pair-latchup-1 {16 fingers per device keep the centre within reach} {
    check {nf 16}
} nfet_01v8

test diff_pair-latchup-2 {20 fingers per device put the centre out of reach} -body {
    check {nf 20}
} -returnCodes error -match glob -result {*nf = 20 is over its maximum 16, the most fingers within the 14.9 um latch-up reach*}

test diff_pair-latchup-3 {16 fingers at L = 0.21 um keep the centre within reach} {
    check {nf 16 l 0.21}
} nfet_01v8

test diff_pair-latchup-4 {16 fingers at L = 0.215 um put the centre out of reach} -body {
    check {nf 16 l 0.215}
} -returnCodes error -match glob -result {*nf = 16 is over its maximum 12, the most fingers within the 14.9 um latch-up reach*}

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test diff_pair-bad-1 {a non-numeric width fails} -body {
    check {w wide}
} -returnCodes error -match glob -result {*w = 'wide' is not a number*}

test diff_pair-bad-2 {a non-numeric finger count fails} -body {
    check {nf four}
} -returnCodes error -match glob -result {*nf = 'four' is not an integer*}

test diff_pair-bad-3 {an unknown device fails} -body {
    check {device nokit_fet}
} -returnCodes error -match glob -result {*device = 'nokit_fet' is an unknown device*}

test diff_pair-bad-4 {an unknown parameter fails} -body {
    check {fingers 4}
} -returnCodes error -match glob -result {*diff_pair has no parameter 'fingers'*}

test diff_pair-bad-5 {a length off the 5 nm grid fails} -body {
    check {l 0.152}
} -returnCodes error -match glob -result {*l = 0.152 is off the 0.005 um grid*}

# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

test diff_pair-name-1 {cell name from the parameters} {
    crescent::diff_pair_name [crescent::diff_pair_check {device pfet_01v8_lvt w 4 l 0.5 nf 4}]
} crescent_pair_plvt_w4_nf4_l0p5

test diff_pair-name-2 {a strap other than the default is tagged} {
    crescent::diff_pair_name [crescent::diff_pair_check {w 2 l 0.15 nf 4 strap 1}]
} crescent_pair_n_w2_nf4_l0p15_s1

# -----------------------------------------------------------------------------
# Stripe and finger assignment
# -----------------------------------------------------------------------------

test diff_pair-pattern-1 {four fingers per device: one ABBA group of pairs} {
    set pattern [crescent::diff_pair_pattern 4]
    list [dict get $pattern stripes] [dict get $pattern fingers]
} {{S DA S DB S DB S DA S} {A A B B B B A A}}

test diff_pair-pattern-2 {eight fingers per device: two ABBA groups of pairs} {
    set pattern [crescent::diff_pair_pattern 8]
    list [dict get $pattern stripes] [dict get $pattern fingers]
} {{S DA S DB S DB S DA S DA S DB S DB S DA S} {A A B B B B A A A A B B B B A A}}

foreach nf {4 8 12} {
    test diff_pair-pattern-centroid-$nf "A and B share their centroid at nf = $nf" {
        set fingers [dict get [crescent::diff_pair_pattern $nf] fingers]
        list [llength [lsearch -all $fingers A]] [llength [lsearch -all $fingers B]] \
            [expr {[centroid $fingers A] == [centroid $fingers B]}]
    } [list $nf $nf 1]

    test diff_pair-pattern-drains-$nf "no drain stripe is shared at nf = $nf" {
        shared_drains [crescent::diff_pair_pattern $nf]
    } {}

    # Both drains must have the same stripes, so none may be an end stripe.
    test diff_pair-pattern-ends-$nf "equal inner drain stripes and S ends at nf = $nf" {
        set stripes [dict get [crescent::diff_pair_pattern $nf] stripes]
        list [llength [lsearch -all $stripes DA]] [llength [lsearch -all $stripes DB]] \
            [lindex $stripes 0] [lindex $stripes end]
    } [list [expr {$nf / 2}] [expr {$nf / 2}] S S]
}

test diff_pair-pattern-3 {the shared-drain count finds a pattern with A and B on one drain} {
    shared_drains [dict create stripes {DA S DB S DA} fingers {A B A B}]
} {2 4}

# -----------------------------------------------------------------------------
# Row geometry
# -----------------------------------------------------------------------------
# The end S stripes hold one contact column and the inner stripes two, so
# both devices have nf drain contact columns.

test diff_pair-geometry-1 {stripe widths and positions at nf = 4, L = 0.15 um} {
    set geometry [crescent::diff_pair_geometry [crescent::diff_pair_check {l 0.15 nf 4}]]
    list [lmap x [dict get $geometry widths] {format %.2f $x}] \
        [lmap x [dict get $geometry stripes] {format %.2f $x}] \
        [format %.2f [dict get $geometry diff_right]]
} {{0.17 0.51 0.51 0.51 0.51 0.51 0.51 0.51 0.17} {0.06 0.50 1.28 2.06 2.84 3.62 4.40 5.18 5.96} 6.19}

foreach nf {4 8 12} {
    test diff_pair-geometry-columns-$nf "equal drain contact columns at nf = $nf" {
        set parameters [crescent::diff_pair_check [list nf $nf]]
        set geometry [crescent::diff_pair_geometry $parameters]
        set pitch [expr {[crescent::tech::rule licon] + [crescent::tech::rule licon_space]}]
        set columns [dict create DA 0 DB 0 S 0]
        foreach width [dict get $geometry widths] \
            role [dict get [crescent::diff_pair_pattern $nf] stripes] {
            dict incr columns $role [expr {round(($width + [crescent::tech::rule licon_space]) / $pitch)}]
        }
        list [dict get $columns DA] [dict get $columns DB]
    } [list $nf $nf]
}

test diff_pair-geometry-2 {every finger lies between its two stripes} {
    set geometry [crescent::diff_pair_geometry [crescent::diff_pair_check {l 0.5 nf 4}]]
    set gap [crescent::tech::rule licon_gate_space]
    set stripes [dict get $geometry stripes]
    set widths  [dict get $geometry widths]
    set errors {}
    set j 0
    foreach x [dict get $geometry gates] {
        set left  [expr {[lindex $stripes $j] + [lindex $widths $j] + $gap}]
        set right [expr {[lindex $stripes $j+1] - $gap - 0.5}]
        if {abs($x - $left) > 1e-9 || abs($x - $right) > 1e-9} {
            lappend errors $j
        }
        incr j
    }
    set errors
} {}

cleanupTests
