# =============================================================================
# mim_bench.test           MiM testbench inputs, parsing and exit status
# =============================================================================

package require tcltest
namespace import tcltest::*
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches mim.tcl]
lappend auto_path [file join $root lib]
package require crescent
source $bench

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# Runs the bench as signoff does and returns its exit status and output.
proc run_bench {cell settings} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR CRESCENT_NGSPICE}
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
    SIGNOFF_NETLIST [case crescent_mim_r1_c1_w10_l10.spice] \
    SIGNOFF_DIR     [file join $scratch run] \
]

# -----------------------------------------------------------------------------
# Reading the ngspice log
# -----------------------------------------------------------------------------

test mim-bench-read-1 {the result line of a good log is read} {
    mimbench::read_result [case mim_ngspice_good.out]
} 1.88967E-12

test mim-bench-read-2 {a garbled result fails} -body {
    mimbench::read_result [case mim_ngspice_garbled.out]
} -returnCodes error -match glob -result {*is not a finite number (1.88q67E-12)*}

test mim-bench-read-3 {a result that is not a number fails} -body {
    mimbench::read_result [case mim_ngspice_nan.out]
} -returnCodes error -match glob -result {*is not a finite number (nan)*}

test mim-bench-read-4 {a negative capacitance fails} -body {
    mimbench::read_result [case mim_ngspice_negative.out]
} -returnCodes error -match glob -result {*is not a plausible capacitance*}

test mim-bench-read-5 {a log cut short fails} -body {
    mimbench::read_result [case mim_ngspice_cut.out]
} -returnCodes error -match glob -result {*expected one 'mim_c_farad' line*found 0*}

test mim-bench-read-6 {two result lines fail} -body {
    mimbench::read_result [case mim_ngspice_twice.out]
} -returnCodes error -match glob -result {*found 2*}

test mim-bench-read-7 {an ngspice error fails even with a result} -body {
    mimbench::read_result [case mim_ngspice_error.out]
} -returnCodes error -match glob -result {*ngspice reported: Error: unknown subckt*}

test mim-bench-read-8 {a missing log fails} -body {
    mimbench::read_result [case mim_ngspice_no_such.out]
} -returnCodes error -match glob -result {*no ngspice log*}

test mim-bench-ports-1 {ports of the netlist subcircuit in order} {
    benchkit::ports [case crescent_mim_r1_c1_w10_l10.spice] crescent_mim_r1_c1_w10_l10
} {top bottom}

test mim-bench-ports-2 {a netlist without the cell fails} -body {
    benchkit::ports [case crescent_mim_r1_c1_w10_l10.spice] crescent_mim_r3_c3_w10_l10
} -returnCodes error -match glob -result {*no subcircuit crescent_mim_r3_c3_w10_l10*}

# -----------------------------------------------------------------------------
# Exit status of the whole bench
# -----------------------------------------------------------------------------

test mim-bench-exit-1 {a missing netlist input exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 [dict remove $inputs SIGNOFF_NETLIST]
} -match glob -result {1 *SIGNOFF_NETLIST is not set*}

test mim-bench-exit-2 {a header that does not exist exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 [dict replace $inputs SIGNOFF_HEADER [case no_such_header.spice]]
} -match glob -result {1 *SIGNOFF_HEADER names no readable file*}

test mim-bench-exit-3 {a cell name that is not a MiM array exits non-zero} -body {
    run_bench crescent_mos_n_w5_nf8_l0p15 $inputs
} -match glob -result {1 *is not a mim_array cell name*}

test mim-bench-exit-4 {a failed simulation exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice fail]]
} -match glob -result {1 *ngspice failed*}

test mim-bench-exit-5 {a garbled ngspice log exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 \
        [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case mim_ngspice_garbled.out]]]
} -match glob -result {1 *is not a finite number*}

test mim-bench-exit-6 {an ngspice log without a result exits non-zero} -body {
    run_bench crescent_mim_r1_c1_w10_l10 \
        [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case mim_ngspice_cut.out]]]
} -match glob -result {1 *found 0*}

# One kit device with no parasitics must read back the model exactly, which
# holds the sign and the 2 pi f scaling of the measurement.
test mim-bench-run-1 {one unit simulated in ngspice matches the model} -body {
    lassign [run_bench crescent_mim_r1_c1_w10_l10 $inputs] status output
    if {$status} {
        error $output
    }
    if {![regexp -line {^c_err_pct = (\S+)$} $output -> error_pct]} {
        error "no c_err_pct line in: $output"
    }
    set channel [open [file join $scratch run .spiceinit] r]
    set init [read $channel]
    close $channel
    list [expr {abs($error_pct) < 0.01}] [regexp -line {^c_model_pf = 0\.206045$} $output] \
        [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
