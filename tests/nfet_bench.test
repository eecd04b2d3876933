# =============================================================================
# nfet_bench.test          fmax testbench against a closed-form case
# =============================================================================

package require tcltest
namespace import tcltest::*
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches nfet.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set header [file join $scratch header.spice]
close [open $header w]

proc run_bench {arguments netlist} {
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER)  $::header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR)     [file join $::scratch run]
    set ::env(SIGNOFF_VDD)     1.8
    set status [catch {exec [info nameofexecutable] $::bench {*}$arguments 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status $output]
}

# -----------------------------------------------------------------------------
# Closed-form case
# -----------------------------------------------------------------------------
# At 0.2 mA/um the 250 um stand-in draws 50 mA, which its gm and 200 ohm gds
# reach near Vgs = 0.91 V at Vds = 0.9 V, inside the gate sweep.

test nfet-bench-1 {fmax of the stand-in is fT / (2 sqrt(Rg gds)) = 355.9 GHz} {
    lassign [run_bench {nfet_vccs 250} [file join $cases nfet_bench_vccs.spice]] status output
    if {$status || ![regexp -line {^fmax_ghz = (\S+)$} $output -> fmax]} {
        return "bench failed: $output"
    }
    expr {abs($fmax - 355.9) / 355.9 < 0.02}
} 1

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

test nfet-bench-2 {a missing netlist fails} {
    lindex [run_bench {nfet_vccs 250} [file join $cases nokit_netlist.spice]] 0
} 1

test nfet-bench-3 {a width that is not a number fails} {
    lassign [run_bench {nfet_vccs wide} [file join $cases nfet_bench_vccs.spice]] status output
    list $status [string match "*total width 'wide' is not a positive number*" $output]
} {1 1}

test nfet-bench-4 {a current out of the gate sweep fails} {
    lassign [run_bench {nfet_vccs 2000} [file join $cases nfet_bench_vccs.spice]] status output
    set status
} 1

test nfet-bench-5 {a cell with other ports fails} {
    lassign [run_bench {nfet_vccs 250} [file join $cases spiral_netlist_single.spice]] status output
    set status
} 1

file delete -force $scratch
cleanupTests
