# =============================================================================
# mim_array.test           MiM array parameters, names and geometry
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

proc check {overrides} {
    return [dict get [crescent::mim_array_check $overrides] device]
}

# -----------------------------------------------------------------------------
# Sizes at and just past the kit limits
# -----------------------------------------------------------------------------

test mim-w-1 {unit width at the kit minimum passes} {
    check {w 2.0}
} cap_mim_m3_1

test mim-w-2 {unit width just under the kit minimum fails} -body {
    check {w 1.995}
} -returnCodes error -match glob -result {*w = 1.995 is under its minimum 2.0*}

test mim-w-3 {unit width at the kit maximum passes} {
    check {w 30.0}
} cap_mim_m3_1

test mim-w-4 {unit width just over the kit maximum fails} -body {
    check {w 30.005}
} -returnCodes error -match glob -result {*w = 30.005 is over its maximum 30.0*}

test mim-l-1 {unit length at the kit minimum passes} {
    check {l 2.0}
} cap_mim_m3_1

test mim-l-2 {unit length just under the kit minimum fails} -body {
    check {l 1.995}
} -returnCodes error -match glob -result {*l = 1.995 is under its minimum 2.0*}

test mim-l-3 {unit length at the kit maximum passes} {
    check {l 30.0}
} cap_mim_m3_1

test mim-l-4 {unit length just over the kit maximum fails} -body {
    check {l 30.005}
} -returnCodes error -match glob -result {*l = 30.005 is over its maximum 30.0*}

test mim-rows-1 {one row passes} {
    check {rows 1}
} cap_mim_m3_1

test mim-rows-2 {zero rows fail} -body {
    check {rows 0}
} -returnCodes error -match glob -result {*rows = 0 is under its minimum 1*}

test mim-columns-1 {one column passes} {
    check {columns 1}
} cap_mim_m3_1

test mim-columns-2 {zero columns fail} -body {
    check {columns 0}
} -returnCodes error -match glob -result {*columns = 0 is under its minimum 1*}

test mim-cover-1 {contact cover at 1 and 100 percent passes} {
    list [check {cover 1}] [check {cover 100}]
} {cap_mim_m3_1 cap_mim_m3_1}

test mim-cover-2 {zero contact cover fails} -body {
    check {cover 0}
} -returnCodes error -match glob -result {*cover = 0 is under its minimum 1*}

test mim-cover-3 {contact cover over 100 percent fails} -body {
    check {cover 101}
} -returnCodes error -match glob -result {*cover = 101 is over its maximum 100*}

test mim-bus-1 {bus at the metal width passes} {
    check {bus 0.3}
} cap_mim_m3_1

test mim-bus-2 {bus just under the metal width fails} -body {
    check {bus 0.295}
} -returnCodes error -match glob -result {*bus = 0.295 is under its minimum 0.3*}

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test mim-bad-1 {a non-numeric width fails} -body {
    check {w wide}
} -returnCodes error -match glob -result {*w = 'wide' is not a number*}

test mim-bad-2 {a fractional row count fails} -body {
    check {rows 2.5}
} -returnCodes error -match glob -result {*rows = '2.5' is not an integer*}

test mim-bad-3 {an unknown parameter fails} -body {
    check {fingers 4}
} -returnCodes error -match glob -result {*mim_array has no parameter 'fingers'*}

test mim-bad-4 {an unknown capacitor device fails} -body {
    check {device nokit_cap}
} -returnCodes error -match glob -result {*device = 'nokit_cap' is an unknown capacitor*}

test mim-bad-5 {a width off the 5 nm grid fails} -body {
    check {w 10.001}
} -returnCodes error -match glob -result {*w = 10.001 is off the 0.005 um grid*}

# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

test mim-name-1 {cell name of the test instance} {
    crescent::mim_array_name [crescent::mim_array_check {rows 3 columns 3 w 10 l 10}]
} crescent_mim_r3_c3_w10_l10

test mim-name-2 {options that differ from the defaults are tagged} {
    crescent::mim_array_name [crescent::mim_array_check {rows 1 columns 4 w 2.5 l 30 bus 2 cover 50}]
} crescent_mim_r1_c4_w2p5_l30_b2_cv50

test mim-name-3 {a name reads back to its parameters} {
    set parameters [crescent::mim_array_parse_name crescent_mim_r1_c4_w2p5_l30_b2_cv50]
    lmap key {rows columns w l bus cover} {dict get $parameters $key}
} {1 4 2.5 30 2 50}

test mim-name-4 {a name of another primitive fails} -body {
    crescent::mim_array_parse_name crescent_mos_n_w5_nf8_l0p15
} -returnCodes error -match glob -result {*is not a mim_array cell name*}

test mim-name-5 {a name with sizes past the limits fails} -body {
    crescent::mim_array_parse_name crescent_mim_r3_c3_w40_l10
} -returnCodes error -match glob -result {*w = 40 is over its maximum 30.0*}

test mim-name-6 {a name that is not in canonical form fails} -body {
    crescent::mim_array_parse_name crescent_mim_r3_c3_w10_l10_cv25
} -returnCodes error -match glob -result {*not the canonical name*}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# At l = 10 and cover 25 the band is 0.25 (10 - 2 x 0.08) = 2.46 um, so the
# margin is (10 - 2.46) / 2 = 3.77 um. At full cover the margin is held at
# 0.185 um, which keeps the met4 strips of two rows 0.84 + 2 x 0.18 = 1.2 um
# apart. A 2 um unit at 1 % cover keeps one 0.32 um cut, so its margin is
# (2 - 0.32) / 2 = 0.84 um.

proc margin {overrides} {
    set geometry [crescent::mim_array_geometry [crescent::mim_array_check $overrides]]
    return [format %.3f [dict get $geometry margin]]
}

test mim-geometry-1 {contact band at the default cover} {
    margin {l 10}
} 3.770

test mim-geometry-2 {contact band at full cover keeps the strips apart} {
    margin {l 10 cover 100}
} 0.185

test mim-geometry-3 {contact band never narrower than one cut} {
    margin {l 2 cover 1}
} 0.840

test mim-geometry-4 {bottom land and top bus lie outside the array} {
    set geometry [crescent::mim_array_geometry [crescent::mim_array_check {rows 2 columns 3 w 10 l 5}]]
    list [dict get $geometry land] [dict get $geometry bus_box]
} {{-1.14 -0.14 -0.14 10.98} {31.82 -0.14 32.82 10.98}}

cleanupTests
