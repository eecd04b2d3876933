# =============================================================================
# spiral_r_check.test      limits reader and rm5 resistance check
# =============================================================================

package require tcltest
namespace import tcltest::*
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root tools spiral_r_check.tcl]

close [file tempfile scratch]
file delete $scratch

# -----------------------------------------------------------------------------
# Limits rows
# -----------------------------------------------------------------------------

test limits-row-1 {the locked spiral_r row reads as -10 to 10} {
    limits::row [file join $root signoff primitives.limits.toml] spiral_r
} {min -10.0 max 10.0}

test limits-row-2 {a row with a lower bound alone} {
    limits::row [file join $cases limits_min_only.toml] nfet_fmax
} {min 40.0}

test limits-row-3 {a row without bounds fails} -body {
    limits::row [file join $cases limits_min_only.toml] note_only
} -returnCodes error -match glob -result {*has neither min nor max*}

test limits-row-4 {a garbled bound fails} -body {
    limits::row [file join $cases limits_garbled.toml] spiral_r
} -returnCodes error -match glob -result {*max in 'max    = ten' is not a number*}

test limits-row-5 {two rows of one name fail} -body {
    limits::row [file join $cases limits_two_rows.toml] spiral_r
} -returnCodes error -match glob -result {*has two rows named spiral_r*}

test limits-row-6 {a missing file fails} -body {
    limits::row [file join $cases nokit_limits.toml] spiral_r
} -returnCodes error -match glob -result {*no readable limits file*}

test limits-row-7 {a missing row fails} -body {
    limits::row [file join $root signoff primitives.limits.toml] nokit_row
} -returnCodes error -match glob -result {*has no row named nokit_row*}

foreach {number file key} {
    8  limits_max_twice.toml          max
    9  limits_max_twice_reversed.toml max
    10 limits_min_twice.toml          min
    11 limits_name_twice.toml         name
    12 limits_unit_twice.toml         unit
    13 limits_twice_other_row.toml    max
} {
    test limits-row-$number "a row that gives $key twice fails ($file)" -body {
        limits::row [file join $cases $file] spiral_r
    } -returnCodes error -match glob -result "*row holds $key twice*"
}

# -----------------------------------------------------------------------------
# Judging a list of errors
# -----------------------------------------------------------------------------

set bounds {min -10.0 max 10.0}

test limits-judge-1 {at the upper limit passes} {
    limits::judge {10.0 2.0} $bounds
} {worst 10.0 pass 1}

test limits-judge-2 {just past the upper limit fails} {
    limits::judge {2.0 10.01} $bounds
} {worst 10.01 pass 0}

test limits-judge-3 {just past the lower limit fails} {
    limits::judge {-10.01 2.0} $bounds
} {worst -10.01 pass 0}

test limits-judge-4 {the worst of unequal values, in one order} {
    limits::judge {1.0 -9.5 9.0} $bounds
} {worst -9.5 pass 1}

test limits-judge-5 {the worst of unequal values, in the other order} {
    limits::judge {9.0 -9.5 1.0} $bounds
} {worst -9.5 pass 1}

test limits-judge-6 {an empty list fails} -body {
    limits::judge {} $bounds
} -returnCodes error -match glob -result {*no values to judge*}

test limits-judge-7 {a value that is not a number fails} -body {
    limits::judge {1.0 nan} $bounds
} -returnCodes error -match glob -result {*'nan' is not a number*}

# -----------------------------------------------------------------------------
# The check on netlists
# -----------------------------------------------------------------------------

test spiral-check-1 {a missing netlist fails} -body {
    spiralcheck::errors {crescent_spiral_n2_d160_w10_s2} \
        [list [file join $cases nokit_spiral.spice]] $scratch
} -returnCodes error -match glob -result {*nokit_spiral.spice*}

test spiral-check-2 {a garbled netlist fails} -body {
    spiralcheck::errors {crescent_spiral_n2_d160_w10_s2} \
        [list [file join $cases spiral_check_garbled.spice]] $scratch
} -returnCodes error -match glob -result {*ngspice*}

file delete -force $scratch
cleanupTests
