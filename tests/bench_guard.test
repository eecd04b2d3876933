# =============================================================================
# bench_guard.test         deck templates and the operating point guard
# =============================================================================

package require tcltest
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root primitives benches common.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Templates
# -----------------------------------------------------------------------------

set template [case guard_deck.spice]

test guard-deck-1 {every placeholder is filled} -body {
    set path [benchkit::fill_deck $template [file join $scratch filled.spice] \
        {HEADER h.spice VDD 1.8 RAMP 0}]
    set text [benchkit::read_text $path]
    list [regexp -line {^vsupply vdd 0 dc 1.8$} $text] [regexp -line {^let ramp = 0$} $text] \
        [regexp {@} $text]
} -result {1 1 0}

test guard-deck-2 {a placeholder left unfilled fails} -body {
    benchkit::fill_deck $template [file join $scratch filled.spice] {HEADER h.spice VDD 1.8}
} -returnCodes error -match glob -result {*holds the placeholders '@HEADER@ @RAMP@ @VDD@', the bench fills '@HEADER@ @VDD@'}

test guard-deck-3 {a value that the template does not use fails} -body {
    benchkit::fill_deck $template [file join $scratch filled.spice] \
        {HEADER h.spice VDD 1.8 RAMP 0 TEMP 27}
} -returnCodes error -match glob -result {*the bench fills '@HEADER@ @RAMP@ @TEMP@ @VDD@'}

test guard-deck-4 {a missing template fails} -body {
    benchkit::fill_deck [case nokit_deck.spice] [file join $scratch filled.spice] {}
} -returnCodes error -match glob -result {*nokit_deck.spice*}

# -----------------------------------------------------------------------------
# Reading an operating point
# -----------------------------------------------------------------------------

test guard-read-1 {a rawfile of one op gives its voltages and currents} -body {
    set op [benchkit::read_op [case op_kit_cs.out]]
    list [dict size [dict get $op v]] [dict size [dict get $op i]] \
        [dict get $op v xdut.drain] [dict get $op i vsupply] \
        [dict get $op v m.xdut.xm1.msky130_fd_pr__nfet_01v8#body]
} -result {11 3 1.655560919312407e+00 -4.510977017189817e-04 3.177704036422128e-07}

test guard-read-2 {a missing file fails} -body {
    benchkit::read_op [case nokit_op.raw]
} -returnCodes error -match glob -result {no operating point file*}

test guard-read-3 {a value that is not finite fails} -body {
    benchkit::read_op [case op_garbled.out]
} -returnCodes error -match glob -result {*gives v(xdut.bias) the value 'nan'*}

test guard-read-4 {a file cut short fails} -body {
    benchkit::read_op [case op_cut.out]
} -returnCodes error -match glob -result {*holds 13 values for 14 variables}

test guard-read-5 {a rawfile of two points fails} -body {
    benchkit::read_op [case op_two_points.out]
} -returnCodes error -match glob -result {*is not the rawfile of one operating point (variables '14', points '2')}

test guard-read-6 {a voltage listed as a current fails} -body {
    benchkit::read_op [case op_mislabelled.out]
} -returnCodes error -match glob -result {*variable 11 is not*v(xdut.bias)*current}

test guard-read-7 {a deck that is no rawfile fails} -body {
    benchkit::read_op [case guard_deck.spice]
} -returnCodes error -match glob -result {*is not the rawfile of one operating point*}

# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------
# At 1.8 V with a 0.7 V margin every node must lie from -0.7 to 2.5 V, and
# the supply current above zero and below 15 mA.

set bounds {supply vsupply current_max 15e-3 low 0.0 high 1.8 margin 0.7}

proc op {current args} {
    return [dict create i [dict create vsupply [expr {-$current}]] v [dict create {*}$args]]
}

test guard-bound-1 {the kit stand-in holds every bound} -body {
    benchkit::op_faults [benchkit::read_op [case op_kit_cs.out]] $bounds
} -result {}

test guard-bound-2 {a supply current below zero fails} -body {
    benchkit::op_faults [benchkit::read_op [case op_negative_current.out]] $bounds
} -result {{the supply current is -1 mA, not above zero}}

test guard-bound-3 {a current of zero fails, a small one passes} -body {
    list [benchkit::op_faults [op 0.0 a 1.0] $bounds] [benchkit::op_faults [op 1e-9 a 1.0] $bounds]
} -result {{{the supply current is 0 mA, not above zero}} {}}

test guard-bound-4 {just under the current bound passes, just past it fails} -body {
    list [benchkit::op_faults [op 14.99e-3 a 1.0] $bounds] [benchkit::op_faults [op 15.01e-3 a 1.0] $bounds]
} -result {{} {{the supply current is 15.01 mA, not below 15 mA}}}

test guard-bound-5 {a node just inside either rail bound passes} -body {
    benchkit::op_faults [op 1e-3 a 2.49 b -0.69] $bounds
} -result {}

test guard-bound-6 {a node just past the upper bound fails} -body {
    benchkit::op_faults [benchkit::read_op [case op_node_high.out]] $bounds
} -result {{node xdut.drain is at 2.51 V, above 2.5 V}}

test guard-bound-7 {a node just past the lower bound fails} -body {
    benchkit::op_faults [op 1e-3 a 1.0 b -0.71] $bounds
} -result {{node b is at -0.71 V, below -0.7 V}}

test guard-bound-8 {the node furthest out is named, in either order} -body {
    list [benchkit::op_faults [op 1e-3 a 2.6 b -1.3 c 1.0] $bounds] \
        [benchkit::op_faults [op 1e-3 b -1.3 a 2.6 c 1.0] $bounds]
} -result [lrepeat 2 {{node b is at -1.3 V, below -0.7 V (1 more nodes outside)}}]

test guard-bound-9 {a current and a node fault are both named} -body {
    benchkit::op_faults [op -67e-3 vb1 -1.36 vcas 1.2] $bounds
} -result {{the supply current is -67 mA, not above zero} {node vb1 is at -1.36 V, below -0.7 V}}

test guard-bound-10 {an op without the supply's current fails} -body {
    benchkit::op_faults [dict create i {vin 0.0} v {a 1.0}] $bounds
} -returnCodes error -match glob -result {*holds no current of vsupply}

test guard-bound-11 {bounds without a margin fail} -body {
    benchkit::op_faults [op 1e-3 a 1.0] [dict remove $bounds margin]
} -returnCodes error -match glob -result {*give no margin}

# -----------------------------------------------------------------------------
# Runs with a fallback to a supply ramp
# -----------------------------------------------------------------------------
# The fake ngspice gives each run the op and exit status of its ramp setting.

proc powered {name plain ramp} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    close [open [file join $directory guard_table.txt] w]
    set settings [lmap setting [list $plain $ramp] {
        lassign $setting op status line
        list [expr {$op eq "none" ? "none" : [case $op]}] $status $line
    }]
    set ::env(CRESCENT_NGSPICE) [list [info nameofexecutable] [case guard_fake_ngspice.tcl] {*}$settings]
    set status [catch {
        benchkit::run_powered $directory $::template [file join $directory guard.sp] \
            [file join $directory guard.log] guard_op.raw {guard_table.txt} {HEADER h.spice VDD 1.8} $::bounds
    } result]
    unset ::env(CRESCENT_NGSPICE)
    set note [file join $directory guard_start.log]
    return [list $status $result \
        [expr {[file exists $note] ? [string trim [benchkit::read_text $note]] : "none"}] \
        [file exists [file join $directory guard_plain.log]] \
        [string trim [benchkit::read_text [file join $directory guard.log]]]]
}

test guard-run-1 {an op that holds is taken as it is} -body {
    powered good {op_kit_cs.out 0} {op_kit_cs.out 0}
} -result {0 0 {op: every bound held} 0 {fake ngspice ran with ramp 0}}

test guard-run-2 {an op that breaks a bound is found again by a supply ramp} -body {
    powered ramped {op_negative_current.out 0} {op_kit_cs.out 0}
} -result {0 1 {op: the supply current is -1 mA, not above zero
op after a supply ramp: every bound held} 1 {fake ngspice ran with ramp 1}}

test guard-run-3 {an op that breaks a bound after the ramp fails and names it} -body {
    powered broken {op_negative_current.out 0} {op_node_high.out 0}
} -result {1 {the operating point breaks its bounds after a supply ramp too: node xdut.drain is at 2.51 V, above 2.5 V} {op: the supply current is -1 mA, not above zero
op after a supply ramp: node xdut.drain is at 2.51 V, above 2.5 V} 1 {fake ngspice ran with ramp 1}}

test guard-run-4 {a failed first run that left a false op is run again} -body {
    lrange [powered failed_false {op_negative_current.out 1} {op_kit_cs.out 0}] 0 1
} -result {0 1}

test guard-run-5 {a failed first run with a good op fails} -body {
    lrange [powered failed_good {op_kit_cs.out 1} {op_kit_cs.out 0}] 0 1
} -match glob -result {1 {ngspice failed on *guard.sp*}}

test guard-run-6 {a failed first run with no op fails} -body {
    lrange [powered failed_none {none 1} {op_kit_cs.out 0}] 0 2
} -match glob -result {1 {ngspice failed on *guard.sp*} none}

test guard-run-7 {a failed ramp run fails} -body {
    lrange [powered failed_ramp {op_negative_current.out 0} {op_kit_cs.out 1}] 0 1
} -match glob -result {1 {ngspice failed on *guard.sp*}}

test guard-run-8 {a garbled op fails} -body {
    lrange [powered garbled {op_garbled.out 0} {op_kit_cs.out 0}] 0 1
} -match glob -result {1 {*'nan', which is not a finite number}}

test guard-run-9 {a result left in the folder is deleted before the runs} -body {
    powered stale {op_negative_current.out 0} {op_kit_cs.out 0}
    file exists [file join $scratch stale guard_table.txt]
} -result 0

set overflow "Error: 1.28162e+254, 2 out of range for ^"

test guard-run-10 {an error line in a run whose op holds is run again with a ramp} -body {
    powered printed [list op_kit_cs.out 0 $overflow] {op_kit_cs.out 0}
} -result {0 1 {op: every bound held, but ngspice printed 'Error: 1.28162e+254, 2 out of range for ^'
op after a supply ramp: every bound held} 1 {fake ngspice ran with ramp 1}}

test guard-run-11 {an error line after the ramp too fails and names it} -body {
    lrange [powered printed_twice [list op_kit_cs.out 0 $overflow] [list op_kit_cs.out 0 $overflow]] 0 1
} -result {1 {ngspice printed 'Error: 1.28162e+254, 2 out of range for ^' after a supply ramp too}}

test guard-run-12 {an error line in the ramp run after a false op fails} -body {
    lrange [powered false_then_printed {op_negative_current.out 0} [list op_kit_cs.out 0 "ERROR: no convergence"]] 0 1
} -result {1 {ngspice printed 'ERROR: no convergence' after a supply ramp too}}

test guard-run-13 {a line that only mentions an error is not one} -body {
    lrange [powered mention {op_kit_cs.out 0 {rf_errors 0}} {op_kit_cs.out 0}] 0 1
} -result {0 0}

test guard-errors-1 {error lines of a log, and none of a missing log} -body {
    set path [file join $scratch errors.log]
    benchkit::write_lines $path [list "Note: fine" "  Error: one" "errors = 2" "error: two"]
    list [benchkit::error_lines $path] [benchkit::error_lines [file join $scratch none.log]]
} -result {{{Error: one} {error: two}} {}}

file delete -force $scratch
cleanupTests
