# =============================================================================
# pnp_array.test           pnp array parameters, geometry and testbench
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches pnp.tcl]
source $bench

proc case {name} {
    return [file join $::cases $name]
}

proc check {overrides} {
    return [dict get [crescent::pnp_array_check $overrides] unit]
}

# -----------------------------------------------------------------------------
# Emitter size, spacing and device
# -----------------------------------------------------------------------------

test pnp-unit-1 {both kit emitter sizes pass} {
    list [check {unit 0.68}] [check {unit 3.40}] [check {unit 3.4}]
} {0.68 3.40 3.4}

test pnp-unit-2 {just under the small kit unit fails} -body {
    check {unit 0.675}
} -returnCodes error -match glob -result {*unit = 0.675 is not an emitter size that the kit models*}

test pnp-unit-3 {just over the small kit unit fails} -body {
    check {unit 0.685}
} -returnCodes error -match glob -result {*unit = 0.685 is not an emitter size*}

test pnp-unit-4 {just under the large kit unit fails} -body {
    check {unit 3.395}
} -returnCodes error -match glob -result {*unit = 3.395 is not an emitter size*}

test pnp-unit-5 {just over the large kit unit fails} -body {
    check {unit 3.405}
} -returnCodes error -match glob -result {*unit = 3.405 is not an emitter size*}

test pnp-unit-6 {a size between the kit units fails} -body {
    check {unit 1.0}
} -returnCodes error -match glob -result {*unit = 1.0 is not an emitter size*(known: 0.68 3.40)*}

test pnp-unit-7 {a unit that is not a number fails} -body {
    check {unit big}
} -returnCodes error -match glob -result {*unit = 'big' is not a number*}

test pnp-spacing-1 {well spacing at the n-well space passes} {
    dict get [crescent::pnp_array_check {spacing 1.27}] spacing
} 1.27

test pnp-spacing-2 {well spacing just under the n-well space fails} -body {
    check {spacing 1.265}
} -returnCodes error -match glob -result {*spacing = 1.265 is under its minimum 1.27*}

test pnp-spacing-3 {well spacing off the grid fails} -body {
    check {spacing 1.272}
} -returnCodes error -match glob -result {*spacing = 1.272 is off the 0.005 um grid*}

test pnp-spacing-4 {well spacing that is not a number fails} -body {
    check {spacing wide}
} -returnCodes error -match glob -result {*spacing = 'wide' is not a number*}

test pnp-device-1 {an unknown device fails} -body {
    check {device nokit_pnp}
} -returnCodes error -match glob -result {*device = 'nokit_pnp' is an unknown bipolar*}

test pnp-device-2 {an unknown parameter fails} -body {
    check {emitters 9}
} -returnCodes error -match glob -result {*pnp_array has no parameter 'emitters'*}

# -----------------------------------------------------------------------------
# Names and kit models
# -----------------------------------------------------------------------------

test pnp-name-1 {cell names from the parameters} {
    list [crescent::pnp_array_name [crescent::pnp_array_check {}]] \
        [crescent::pnp_array_name [crescent::pnp_array_check {unit 0.68 spacing 2}]]
} {crescent_pnp_u3p4 crescent_pnp_u0p68_s2}

test pnp-name-2 {a name reads back its parameters} {
    dict get [crescent::pnp_array_parse_name crescent_pnp_u0p68_s2] spacing
} 2

test pnp-name-3 {a name that is not canonical fails} -body {
    crescent::pnp_array_parse_name crescent_pnp_u3p40
} -returnCodes error -match glob -result {*not the canonical name*}

test pnp-name-4 {a name of another primitive fails} -body {
    crescent::pnp_array_parse_name crescent_mim_r3_c3_w10_l10
} -returnCodes error -match glob -result {*is not a pnp_array cell name*}

test pnp-model-1 {kit model of each unit} {
    list [crescent::pnp_array_model {unit 0.68}] [crescent::pnp_array_model {unit 3.40}]
} {sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

# Wells are apart by the spacing, and each collector strip keeps the p-tap
# to n-well space (0.13 um) from the wells on both sides.
test pnp-geometry-1 {wells, strips and emitters line up} {
    set geometry [crescent::pnp_array_geometry [crescent::pnp_array_check {spacing 2}]]
    dict with geometry {}
    set result {}
    lappend result [format %.3f [expr {[lindex $wells 1] - [lindex $wells 0] - $well}]]
    lappend result [format %.3f [expr {[lindex $wells 0] - [lindex $strips 0] - $strip}]]
    lappend result [format %.3f [expr {[lindex $strips 1] - [lindex $wells 0] - $well}]]
    lappend result [expr {abs([lindex $emitters 0] - [lindex $wells 0] - ($well - $unit) / 2.0) < 1e-9}]
    lappend result [expr {abs($size - [lindex $strips 3] - $strip) < 1e-9}]
} {2.000 0.130 0.130 1 1}

test pnp-geometry-2 {the centre row holds two met2 tracks of at least a via} {
    set geometry [crescent::pnp_array_geometry [crescent::pnp_array_check {unit 0.68}]]
    expr {2 * [dict get $geometry track] + 0.14 <= 0.68 + 1e-9
        && [dict get $geometry track] >= 0.26 - 1e-9}
} 1

# -----------------------------------------------------------------------------
# Testbench figure
# -----------------------------------------------------------------------------
# kT/q ln 8 at 27 degC, computed in the test from the Boltzmann constant in
# eV/K: 8.617333e-5 x 300.15 x ln 8 = 53.785 mV.

set ideal_mv [expr {8.617333262e-5 * 300.15 * log(8) * 1e3}]

test pnp-bench-ideal-1 {kT/q ln 8 at 27 degC} {
    list [expr {abs([pnpbench::ideal 27] * 1e3 - $ideal_mv) < 1e-4}] \
        [expr {abs($ideal_mv - 53.75) < 0.05}]
} {1 1}

test pnp-bench-figure-1 {55.0 mV at 27 degC is 2.260 percent over the ideal} {
    set figures [pnpbench::figures [case pnp_array_ngspice_good.out] 27]
    set expected [expr {100.0 * (55.0 - $ideal_mv) / $ideal_mv}]
    list [expr {abs([dict get $figures dvbe_err_pct] - $expected) < 1e-3}] \
        [format %.3f $expected] [format %.4f [dict get $figures dvbe_mv]]
} {1 2.260 55.0000}

test pnp-bench-figure-2 {53.0 mV at 27 degC is 1.459 percent under the ideal} {
    set figures [pnpbench::figures [case pnp_array_ngspice_low.out] 27]
    set expected [expr {100.0 * (53.0 - $ideal_mv) / $ideal_mv}]
    list [expr {abs([dict get $figures dvbe_err_pct] - $expected) < 1e-3}] [format %.3f $expected]
} {1 -1.459}

test pnp-bench-read-1 {a garbled result fails} -body {
    pnpbench::figures [case pnp_array_ngspice_garbled.out] 27
} -returnCodes error -match glob -result {*is not a finite number (0.05q0000)*}

test pnp-bench-read-2 {a log without a result fails} -body {
    pnpbench::figures [case pnp_array_ngspice_cut.out] 27
} -returnCodes error -match glob -result {*expected one 'pnp_dvbe_volt' line*found 0*}

test pnp-bench-read-3 {a missing log fails} -body {
    pnpbench::figures [case pnp_array_ngspice_no_such.out] 27
} -returnCodes error -match glob -result {*no ngspice log*}

test pnp-bench-read-4 {a negative delta-Vbe fails} -body {
    pnpbench::figures [case pnp_array_ngspice_negative.out] 27
} -returnCodes error -match glob -result {*not a plausible delta-Vbe*}

test pnp-bench-read-5 {an ngspice error fails even with a result} -body {
    pnpbench::figures [case pnp_array_ngspice_error.out] 27
} -returnCodes error -match glob -result {*ngspice reported: Error: unknown subckt*}

test pnp-bench-read-6 {a log without the analysis temperature fails} -body {
    pnpbench::figures [case pnp_array_ngspice_no_temp.out] 27
} -returnCodes error -match glob -result {*expected one analysis temperature*found 0*}

test pnp-bench-read-7 {a log at another temperature fails} -body {
    pnpbench::figures [case pnp_array_ngspice_hot.out] 27
} -returnCodes error -match glob -result {*ngspice ran at 85.000000 degC, not at 27 degC*}

test pnp-bench-read-8 {a temperature that is not a number fails} -body {
    pnpbench::ideal warm
} -returnCodes error -match glob -result {*temperature 'warm' is not a number*}

# -----------------------------------------------------------------------------
# Exit status of the whole bench
# -----------------------------------------------------------------------------

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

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

set inputs [list \
    SIGNOFF_HEADER  $header \
    SIGNOFF_NETLIST [case pnp_array_cell.spice] \
    SIGNOFF_DIR     [file join $scratch run] \
    SIGNOFF_TEMP    27 \
]

test pnp-bench-exit-1 {a missing temperature input exits non-zero} -body {
    run_bench crescent_pnp_u3p4 [dict remove $inputs SIGNOFF_TEMP]
} -match glob -result {1 *SIGNOFF_TEMP is not set*}

test pnp-bench-exit-2 {a cell that is not a pnp array exits non-zero} -body {
    run_bench crescent_mim_r3_c3_w10_l10 $inputs
} -match glob -result {1 *is not a pnp_array cell name*}

test pnp-bench-exit-3 {a netlist without the C port exits non-zero} -body {
    run_bench crescent_pnp_u3p4 [dict replace $inputs SIGNOFF_NETLIST [case pnp_array_three_ports.spice]]
} -match glob -result {1 *expected E1 E8 B C*}

test pnp-bench-exit-4 {a failed simulation exits non-zero} -body {
    run_bench crescent_pnp_u3p4 [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice fail]]
} -match glob -result {1 *ngspice failed*}

test pnp-bench-exit-5 {a garbled ngspice log exits non-zero} -body {
    run_bench crescent_pnp_u3p4 \
        [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case pnp_array_ngspice_garbled.out]]]
} -match glob -result {1 *is not a finite number*}

test pnp-bench-exit-6 {a good log prints both figures} -body {
    run_bench crescent_pnp_u3p4 \
        [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case pnp_array_ngspice_good.out]]]
} -result [list 0 "dvbe_err_pct = 2.2598\ndvbe_mv = 55.0000"]

# The kit devices alone, in one ngspice run, with the figure held to the
# printed delta-Vbe.
test pnp-bench-run-1 {nine kit devices simulated in ngspice} -body {
    lassign [run_bench crescent_pnp_u3p4 $inputs] status output
    if {$status} {
        error $output
    }
    if {![regexp -line {^dvbe_err_pct = (\S+)$} $output -> error_pct]
            || ![regexp -line {^dvbe_mv = (\S+)$} $output -> dvbe_mv]} {
        error "no figures in: $output"
    }
    set channel [open [file join $scratch run .spiceinit] r]
    set init [read $channel]
    close $channel
    list [expr {abs($error_pct - 100.0 * ($dvbe_mv - $ideal_mv) / $ideal_mv) < 1e-2}] \
        [expr {abs($error_pct) < 3.0}] [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
