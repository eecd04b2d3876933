# =============================================================================
# xres_serpentine.test     serpentine parameters, geometry and testbench
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches xres.tcl]
source $bench

proc case {name} {
    return [file join $::cases $name]
}

proc check {overrides} {
    return [dict get [crescent::xres_serpentine_check $overrides] width]
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# -----------------------------------------------------------------------------
# Parameters at and just past their limits
# -----------------------------------------------------------------------------

test xres-width-1 {every kit width passes} {
    lmap width {0.35 0.69 1.41 2.85 5.73} {check [list width $width]}
} {0.35 0.69 1.41 2.85 5.73}

test xres-width-2 {a width written another way reads as the kit width} {
    check {width 0.690}
} 0.69

test xres-width-3 {a width just off a kit width fails} -body {
    check {width 0.695}
} -returnCodes error -match glob -result {*width = 0.695 is not a kit width (0.35 0.69 1.41 2.85 5.73)*}

test xres-width-4 {a width between kit widths fails} -body {
    check {width 1.0}
} -returnCodes error -match glob -result {*width = 1.0 is not a kit width*}

test xres-length-1 {length at the minimum passes} {
    check {length 0.51}
} 0.69

test xres-length-2 {length just under the minimum fails} -body {
    check {length 0.505}
} -returnCodes error -match glob -result {*length = 0.505 is under its minimum 0.51*}

test xres-length-3 {the minimum is the kit's lmin or Magic's body width, whichever is longer} {
    crescent::xres_min_length [crescent::tech::resistor res_xhigh_po]
} 0.51

test xres-length-4 {a length off the 5 nm grid fails} -body {
    check {length 10.001}
} -returnCodes error -match glob -result {*length = 10.001 is off the 0.005 um grid*}

test xres-segments-1 {one segment passes} {
    check {segments 1}
} 0.69

test xres-segments-2 {zero segments fail} -body {
    check {segments 0}
} -returnCodes error -match glob -result {*segments = 0 is under its minimum 1*}

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test xres-bad-1 {a non-numeric width fails} -body {
    check {width wide}
} -returnCodes error -match glob -result {*width = 'wide' is not a number*}

test xres-bad-2 {a non-numeric length fails} -body {
    check {length long}
} -returnCodes error -match glob -result {*length = 'long' is not a number*}

test xres-bad-3 {a fractional segment count fails} -body {
    check {segments 2.5}
} -returnCodes error -match glob -result {*segments = '2.5' is not an integer*}

test xres-bad-4 {a non-numeric segment count fails} -body {
    check {segments many}
} -returnCodes error -match glob -result {*segments = 'many' is not an integer*}

test xres-bad-5 {an unknown resistor device fails} -body {
    check {device nokit_res}
} -returnCodes error -match glob -result {*device = 'nokit_res' is an unknown resistor*}

test xres-bad-6 {an unknown parameter fails} -body {
    check {fingers 4}
} -returnCodes error -match glob -result {*xres_serpentine has no parameter 'fingers'*}

# -----------------------------------------------------------------------------
# Names and geometry
# -----------------------------------------------------------------------------

test xres-name-1 {cell name and segment device of the test instance} {
    set parameters [crescent::xres_serpentine_check {width 0.69 length 2.115 segments 3}]
    list [crescent::xres_serpentine_name $parameters] [crescent::xres_serpentine_model_name $parameters]
} {crescent_xres_w0p69_l2p115_n3 sky130_fd_pr__res_xhigh_po_0p69}

test xres-name-2 {a name reads back to its parameters} {
    set parameters [crescent::xres_serpentine_parse_name crescent_xres_w5p73_l12p5_n4]
    lmap key {width length segments} {dict get $parameters $key}
} {5.73 12.5 4}

test xres-name-3 {a name of another primitive fails} -body {
    crescent::xres_serpentine_parse_name crescent_mim_r3_c3_w10_l10
} -returnCodes error -match glob -result {*is not an xres_serpentine cell name*}

test xres-name-4 {a name with a width that is not a kit width fails} -body {
    crescent::xres_serpentine_parse_name crescent_xres_w0p7_l10_n2
} -returnCodes error -match glob -result {*width = 0.7 is not a kit width*}

# At w = 0.69, l = 2.115 the body is drawn 2.115 - 0.16 = 1.955 um long
# between contact areas of 2.16 um, so the cell is 6.275 um tall. The first
# joint is at the top and the second at the bottom, and with three segments
# N is the top contact of the last one.
test xres-geometry-1 {joints alternate and the ports are the free ends} {
    set geometry [crescent::xres_serpentine_geometry \
        [crescent::xres_serpentine_check {width 0.69 length 2.115 segments 3}]]
    list [dict get $geometry height] [dict get $geometry joints] \
        [dict get $geometry port_p] [dict get $geometry port_n]
} {6.275 {{0.69 4.115 1.17 6.275} {1.86 0 2.34 2.16}} {0.0 0 0.69 2.16} {2.34 4.115 3.03 6.275}}

test xres-geometry-2 {with an even count N is at the bottom, and one segment runs P to N} {
    set even [crescent::xres_serpentine_geometry [crescent::xres_serpentine_check {segments 2}]]
    set one  [crescent::xres_serpentine_geometry [crescent::xres_serpentine_check {segments 1 length 1}]]
    list [dict get $even port_n] [dict get $one port_p] [dict get $one port_n]
} {{1.17 0 1.86 2.16} {0.0 0 0.69 2.16} {0.0 3.0 0.69 5.16}}

test xres-ring-1 {a ring clearance that keeps the tap 0.48 um from the resistor} {
    crescent::xres_serpentine_ring_clearance
} 0.48

# -----------------------------------------------------------------------------
# Testbench: reading the ngspice log
# -----------------------------------------------------------------------------

test xres-bench-read-1 {the result line of a good log is read} {
    xresbench::read_result [case xres_serpentine_ngspice_good.out]
} 20007.5

test xres-bench-read-2 {a garbled result fails} -body {
    xresbench::read_result [case xres_serpentine_ngspice_garbled.out]
} -returnCodes error -match glob -result {*is not a finite number (2000q.5)*}

test xres-bench-read-3 {a result that is not a number fails} -body {
    xresbench::read_result [case xres_serpentine_ngspice_nan.out]
} -returnCodes error -match glob -result {*is not a finite number (nan)*}

test xres-bench-read-4 {a negative resistance fails} -body {
    xresbench::read_result [case xres_serpentine_ngspice_negative.out]
} -returnCodes error -match glob -result {*is not a plausible resistance*}

test xres-bench-read-5 {a log cut short fails} -body {
    xresbench::read_result [case xres_serpentine_ngspice_cut.out]
} -returnCodes error -match glob -result {*expected one 'xres_r_ohm' line*found 0*}

test xres-bench-read-6 {two result lines fail} -body {
    xresbench::read_result [case xres_serpentine_ngspice_twice.out]
} -returnCodes error -match glob -result {*found 2*}

test xres-bench-read-7 {an ngspice error fails even with a result} -body {
    xresbench::read_result [case xres_serpentine_ngspice_error.out]
} -returnCodes error -match glob -result {*ngspice reported: Error: unknown subckt*}

test xres-bench-read-8 {a missing log fails} -body {
    xresbench::read_result [case xres_serpentine_ngspice_no_such.out]
} -returnCodes error -match glob -result {*no ngspice log*}

# -----------------------------------------------------------------------------
# Testbench: exit status
# -----------------------------------------------------------------------------

# Runs the bench as signoff does and returns its exit status and output.
proc run_bench {cell settings} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP CRESCENT_NGSPICE}
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $settings $name]} {
            set ::env($name) [dict get $settings $name]
        }
    }
    set status [catch {exec [info nameofexecutable] $::bench $cell 2>@1} output]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return [list $status $output]
}

proc fake_ngspice {what} {
    return [list [info nameofexecutable] [case mim_fake_ngspice.tcl] $what]
}

set header [file join $scratch header.spice]
set channel [open $header w]
puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
close $channel

set cell crescent_xres_w0p69_l2p115_n3
set inputs [list \
    SIGNOFF_HEADER  $header \
    SIGNOFF_NETLIST [case xres_serpentine_netlist.spice] \
    SIGNOFF_DIR     [file join $scratch run] \
    SIGNOFF_TEMP    27 \
]

test xres-bench-exit-1 {a missing netlist input exits non-zero} -body {
    run_bench $cell [dict remove $inputs SIGNOFF_NETLIST]
} -match glob -result {1 *SIGNOFF_NETLIST is not set*}

test xres-bench-exit-2 {a missing temperature exits non-zero} -body {
    run_bench $cell [dict remove $inputs SIGNOFF_TEMP]
} -match glob -result {1 *SIGNOFF_TEMP is not set*}

test xres-bench-exit-3 {a cell name that is not a serpentine exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 $inputs
} -match glob -result {1 *is not an xres_serpentine cell name*}

test xres-bench-exit-4 {a failed simulation exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice fail]]
} -match glob -result {1 *ngspice failed*}

test xres-bench-exit-5 {a garbled ngspice log exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE \
        [fake_ngspice [case xres_serpentine_ngspice_garbled.out]]]
} -match glob -result {1 *is not a finite number*}

test xres-bench-exit-6 {an ngspice log without a result exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE \
        [fake_ngspice [case xres_serpentine_ngspice_cut.out]]]
} -match glob -result {1 *found 0*}

# The bare kit devices read the model less its two li joints (5.42 ohm of
# 20013 ohm, -0.027 %), which holds the sign and scale of the figure.
test xres-bench-run-1 {the test cell without parasitics simulated in ngspice} -body {
    lassign [run_bench $cell $inputs] status output
    if {$status} {
        error $output
    }
    if {![regexp -line {^r_err_pct = (\S+)$} $output -> error_pct]
            || ![regexp -line {^r_model_ohm = (\S+)$} $output -> r_model]} {
        error "no r_err_pct or r_model_ohm line in: $output"
    }
    set channel [open [file join $scratch run .spiceinit] r]
    set init [read $channel]
    close $channel
    list [expr {$error_pct > -0.030 && $error_pct < -0.024}] [close_to $r_model 20012.887 1e-6] \
        [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
