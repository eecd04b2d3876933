# =============================================================================
# guard_ring.test          parameter checks of the guard_ring primitive
# =============================================================================
# These run in plain tclsh, where no cell is drawn, so any non-empty cell name
# passes the cell check; tests/guard_ring_magic.tcl draws rings in Magic.

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

proc check {overrides} {
    return [dict get [crescent::guard_ring_check [dict merge {cell inner} $overrides]] cell]
}

# -----------------------------------------------------------------------------
# Limits from the rules
# -----------------------------------------------------------------------------
# The minimum width is one tap contact (0.17 um), as li also needs. The met1
# ring of a 0.17 um tap is 0.23 um wide to enclose the mcon row, so it
# overhangs the tap by 0.03 um, and the minimum clearance is the 0.28 um
# spacing to wide met1 plus that overhang: 0.31 um. From a 0.23 um tap on
# the met1 does not overhang, and the clearance may be 0.28 um.

test guard_ring-width-1 {ring width at the minimum passes} {
    check {width 0.17}
} inner

test guard_ring-width-2 {ring width just under the minimum fails} -body {
    check {width 0.165}
} -returnCodes error -match glob -result {*width = 0.165 is under its minimum 0.17*}

test guard_ring-clearance-1 {clearance at the minimum passes} {
    check {clearance 0.31}
} inner

test guard_ring-clearance-2 {clearance just under the minimum fails} -body {
    check {clearance 0.305}
} -returnCodes error -match glob -result {*clearance = 0.305 is under its minimum 0.31*}

test guard_ring-clearance-3 {a ring as wide as its met1 may come closer} {
    check {width 0.23 clearance 0.28}
} inner

test guard_ring-clearance-4 {and just under that fails} -body {
    check {width 0.23 clearance 0.275}
} -returnCodes error -match glob -result {*clearance = 0.275 is under its minimum 0.28*}

test guard_ring-defaults-1 {the defaults are the minimums} {
    set defaults [crescent::guard_ring_defaults]
    list [dict get $defaults width] [dict get $defaults clearance]
} {0.17 0.31}

test guard_ring-nwell-1 {the n-well ring option passes} {
    check {nwell 1 nwell_net VDD}
} inner

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test guard_ring-bad-1 {a non-numeric width fails} -body {
    check {width wide}
} -returnCodes error -match glob -result {*width = 'wide' is not a number*}

test guard_ring-bad-2 {a non-numeric clearance fails} -body {
    check {clearance far}
} -returnCodes error -match glob -result {*clearance = 'far' is not a number*}

test guard_ring-bad-3 {a width off the 5 nm grid fails} -body {
    check {width 0.171}
} -returnCodes error -match glob -result {*width = 0.171 is off the 0.005 um grid*}

test guard_ring-bad-4 {an unknown parameter fails} -body {
    check {ring 1}
} -returnCodes error -match glob -result {*guard_ring has no parameter 'ring'*}

test guard_ring-bad-5 {a missing cell name fails} -body {
    crescent::guard_ring_check {}
} -returnCodes error -match glob -result {*guard_ring parameter cell is not given*}

test guard_ring-bad-6 {an empty cell name fails} -body {
    check {cell {}}
} -returnCodes error -match glob -result {*guard_ring parameter cell is not given*}

test guard_ring-bad-7 {a cell name with a space fails} -body {
    check {cell {two words}}
} -returnCodes error -match glob -result {*cell = 'two words' holds white space*}

test guard_ring-bad-8 {a flag other than 0 or 1 fails} -body {
    check {nwell 2}
} -returnCodes error -match glob -result {*nwell = '2' must be 0 or 1*}

test guard_ring-bad-9 {a word for a flag fails} -body {
    check {nwell yes}
} -returnCodes error -match glob -result {*nwell = 'yes' must be 0 or 1*}

test guard_ring-bad-10 {an empty ring net fails} -body {
    check {net {}}
} -returnCodes error -match glob -result {*net = '' is not a net name*}

test guard_ring-bad-11 {an n-well net that is not a name fails} -body {
    check {nwell 1 nwell_net {v dd}}
} -returnCodes error -match glob -result {*nwell_net = 'v dd' is not a net name*}

test guard_ring-bad-12 {an n-well ring on the ring net fails} -body {
    check {nwell 1 nwell_net B}
} -returnCodes error -match glob -result {*nwell_net = 'B' is the ring net*}

test guard_ring-bad-13 {an odd-length override list fails} -body {
    crescent::guard_ring_check {cell}
} -returnCodes error -match glob -result {*name value pairs*}

# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

test guard_ring-name-1 {the default ring is named after its cell} {
    crescent::guard_ring_name [crescent::guard_ring_check {cell crescent_mos_n_w5_nf8_l0p15}]
} crescent_ring_crescent_mos_n_w5_nf8_l0p15

test guard_ring-name-2 {options that differ from the defaults are tagged} {
    crescent::guard_ring_name [crescent::guard_ring_check \
        {cell inner width 0.41 clearance 0.5 net VSS nwell 1 nwell_net VDD}]
} crescent_ring_inner_w0p41_c0p5_netVSS_nwellVDD

test guard_ring-name-3 {the n-well ring on its default net has a plain tag} {
    crescent::guard_ring_name [crescent::guard_ring_check {cell inner nwell 1}]
} crescent_ring_inner_nwell

cleanupTests
