# =============================================================================
# mos.test                 parameter checks of the mos primitive
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

proc check {overrides} {
    return [dict get [crescent::mos_check $overrides] device]
}

# -----------------------------------------------------------------------------
# Sizes at and just past the kit limits
# -----------------------------------------------------------------------------

test mos-w-1 {finger width at the minimum passes} {
    check {w 0.42}
} nfet_01v8

test mos-w-2 {finger width just under the minimum fails} -body {
    check {w 0.415}
} -returnCodes error -match glob -result {*w = 0.415 is under its minimum 0.42*}

test mos-l-1 {length at the minimum passes} {
    check {l 0.15}
} nfet_01v8

test mos-l-2 {length just under the minimum fails} -body {
    check {l 0.145}
} -returnCodes error -match glob -result {*l = 0.145 is under its minimum 0.15*}

test mos-l-3 {lvt pfet length at its own minimum passes} {
    check {device pfet_01v8_lvt l 0.35}
} pfet_01v8_lvt

test mos-l-4 {lvt pfet length just under its own minimum fails} -body {
    check {device pfet_01v8_lvt l 0.345}
} -returnCodes error -match glob -result {*l = 0.345 is under its minimum 0.35*}

test mos-nf-1 {one finger passes} {
    check {nf 1}
} nfet_01v8

test mos-nf-2 {zero fingers fail} -body {
    check {nf 0}
} -returnCodes error -match glob -result {*nf = 0 is under its minimum 1*}

test mos-nf-3 {a fractional finger count fails} -body {
    check {nf 2.5}
} -returnCodes error -match glob -result {*nf = '2.5' is not an integer*}

test mos-strap-1 {strap just under the metal2 width fails} -body {
    check {strap 0.135}
} -returnCodes error -match glob -result {*strap = 0.135 is under its minimum 0.14*}

# -----------------------------------------------------------------------------
# Latch-up reach of the end taps
# -----------------------------------------------------------------------------
# diff_right = 0.63 + 0.78 nf and the tap contact lies 1.39 um out from the
# diffusion at L = 0.15 um with dummies, so the row centre is 14.575 um from a
# tap contact at 33 fingers and 14.965 um at 34 fingers. A 34-finger row drawn
# with signoff's Magic deck failed LU.2 at its centre.

test mos-latchup-1 {33 fingers keep the row centre within reach of a tap} {
    check {nf 33}
} nfet_01v8

test mos-latchup-2 {34 fingers put the row centre out of reach} -body {
    check {nf 34}
} -returnCodes error -match glob -result {*nf = 34 is over its maximum 33, the most fingers within the 14.9 um latch-up reach*}

test mos-latchup-3 {without dummies or taps 34 fingers are within reach} {
    check {nf 34 dummies 0 tap 0}
} nfet_01v8

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test mos-bad-1 {a non-numeric width fails} -body {
    check {w wide}
} -returnCodes error -match glob -result {*w = 'wide' is not a number*}

test mos-bad-2 {an unknown device fails} -body {
    check {device nokit_fet}
} -returnCodes error -match glob -result {*device = 'nokit_fet' is an unknown device*}

test mos-bad-3 {an unknown parameter fails} -body {
    check {fingers 4}
} -returnCodes error -match glob -result {*mos has no parameter 'fingers'*}

test mos-bad-4 {a width off the 5 nm grid fails} -body {
    check {w 5.001}
} -returnCodes error -match glob -result {*w = 5.001 is off the 0.005 um grid*}

test mos-bad-5 {dummies without taps fail} -body {
    check {tap 0}
} -returnCodes error -match glob -result {*dummies = 1 needs tap = 1*}

test mos-bad-6 {a flag other than 0 or 1 fails} -body {
    check {tap 2}
} -returnCodes error -match glob -result {*tap = '2' must be 0 or 1*}

test mos-bad-7 {an odd-length override list fails} -body {
    check {w}
} -returnCodes error -match glob -result {*name value pairs*}

# -----------------------------------------------------------------------------
# Names and geometry
# -----------------------------------------------------------------------------

test mos-name-1 {cell name from the parameters} {
    crescent::mos_name [crescent::mos_check {device pfet_01v8_lvt w 4 l 0.5 nf 4}]
} crescent_mos_plvt_w4_nf4_l0p5

test mos-name-2 {options that differ from the defaults are tagged} {
    crescent::mos_name [crescent::mos_check {nf 2 dummies 0 tap 0 strap 1.0}]
} crescent_mos_n_w5_nf2_l0p15_nodum_notap_s1

test mos-geometry-1 {finger pitch is L plus two contact columns and their gaps} {
    set geometry [crescent::mos_geometry [crescent::mos_check {l 0.15 nf 2}]]
    format %.3f [dict get $geometry pitch]
} 0.780

test mos-geometry-2 {source and drain stripes alternate at the pitch} {
    set geometry [crescent::mos_geometry [crescent::mos_check {nf 3}]]
    lmap x [dict get $geometry stripes] {format %.2f $x}
} {0.06 0.84 1.62 2.40}

cleanupTests
