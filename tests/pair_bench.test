# =============================================================================
# pair_bench.test          pair testbench deck, parsing and exit status
# =============================================================================

package require tcltest
namespace import tcltest::*
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches pair.tcl]
lappend auto_path [file join $root lib]
package require crescent
source $bench

set cell crescent_pair_plvt_w4_nf4_l0p5

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

# The value printed under one figure name.
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name line in: $output"
    }
    return $value
}

set kit_header [file join $scratch kit_header.spice]
write_file $kit_header ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n.param vdd=1.8\n"

set inputs [list \
    SIGNOFF_HEADER  [case pair_header.spice] \
    SIGNOFF_NETLIST [case pair_standin.spice] \
    SIGNOFF_DIR     [file join $scratch run] \
]

# -----------------------------------------------------------------------------
# Reading the ngspice log
# -----------------------------------------------------------------------------

test pair-bench-read-1 {the values of a good log are read} {
    set result [pairbench::read_result [case pair_ngspice_good.out]]
    lmap key {c_da c_db vs_a vs_b} {dict get $result $key}
} {1.26259E-14 1.07994E-14 1.31753 1.31753}

test pair-bench-read-2 {a garbled capacitance fails} -body {
    pairbench::read_result [case pair_ngspice_garbled.out]
} -returnCodes error -match glob -result {*'pair_c_db'*is not a finite number (1.07q94E-14)*}

test pair-bench-read-3 {a capacitance that is not a number fails} -body {
    pairbench::read_result [case pair_ngspice_nan.out]
} -returnCodes error -match glob -result {*'pair_c_da'*is not a finite number (nan)*}

test pair-bench-read-4 {a negative capacitance fails} -body {
    pairbench::read_result [case pair_ngspice_negative.out]
} -returnCodes error -match glob -result {*'pair_c_db'*is not a plausible drain capacitance*}

test pair-bench-read-5 {a capacitance just over a picofarad fails} -body {
    pairbench::read_result [case pair_ngspice_large.out]
} -returnCodes error -match glob -result {*'pair_c_da'*is not a plausible drain capacitance (1.00001E-12 F)*}

test pair-bench-read-6 {a log cut after the operating point fails} -body {
    pairbench::read_result [case pair_ngspice_cut.out]
} -returnCodes error -match glob -result {*expected one 'pair_c_da' line*found 0*}

test pair-bench-read-7 {two lines of one capacitance fail} -body {
    pairbench::read_result [case pair_ngspice_twice.out]
} -returnCodes error -match glob -result {*expected one 'pair_c_da' line*found 2*}

test pair-bench-read-8 {an ngspice error fails even with every value} -body {
    pairbench::read_result [case pair_ngspice_error.out]
} -returnCodes error -match glob -result {*ngspice reported: Error: unknown subckt*}

test pair-bench-read-9 {a missing log fails} -body {
    pairbench::read_result [case pair_ngspice_no_such.out]
} -returnCodes error -match glob -result {*no ngspice log*}

test pair-bench-read-10 {a tail node just over the supply in copy b fails} -body {
    pairbench::read_result [case pair_ngspice_supply.out]
} -returnCodes error -match glob -result {*tail node of copy b at 1.80001 V*}

test pair-bench-read-11 {a tail node just under the drains in copy a fails} -body {
    pairbench::read_result [case pair_ngspice_drain.out]
} -returnCodes error -match glob -result {*tail node of copy a at 0.99999 V*}

test pair-bench-imbalance-1 {DA above DB reads positive} {
    format %.4f [pairbench::imbalance 12e-15 10e-15]
} 20.0000

test pair-bench-imbalance-2 {DA below DB reads negative} {
    format %.4f [pairbench::imbalance 10e-15 12e-15]
} -16.6667

# -----------------------------------------------------------------------------
# Deck template
# -----------------------------------------------------------------------------

test pair-bench-deck-1 {every token of the template is filled in} -body {
    set deck [file join $scratch filled.sp]
    pairbench::write_deck $pairbench::template $deck HEADER.spice NETLIST.spice $cell
    set text [benchkit::read_text $deck]
    list [regexp {@[A-Z]+@} $text] [regexp -line {^\.include "HEADER\.spice"$} $text] \
        [regexp -line {^\.include "NETLIST\.spice"$} $text] \
        [regexp -all -line "^x\[ab\]\\s.*\\s$cell\$" $text]
} -result {0 1 1 2}

test pair-bench-deck-2 {a template without the cell token fails} -body {
    set template [file join $scratch no_cell.spice]
    write_file $template [string map {@CELL@ crescent_pair} [benchkit::read_text $pairbench::template]]
    pairbench::write_deck $template [file join $scratch no_cell.sp] h n $cell
} -returnCodes error -match glob -result {*holds no @CELL@*}

test pair-bench-deck-3 {a template with a token that nothing fills in fails} -body {
    set template [file join $scratch extra.spice]
    write_file $template "[benchkit::read_text $pairbench::template]* @VDD@\n"
    pairbench::write_deck $template [file join $scratch extra.sp] h n $cell
} -returnCodes error -match glob -result {*holds @VDD@, which pair.tcl does not fill in*}

test pair-bench-deck-4 {a missing template fails} -body {
    pairbench::write_deck [case pair_no_such.spice] [file join $scratch none.sp] h n $cell
} -returnCodes error -match glob -result {*no such file*}

# -----------------------------------------------------------------------------
# Exit status of the whole bench
# -----------------------------------------------------------------------------

test pair-bench-exit-1 {a missing netlist input exits non-zero} -body {
    run_bench $cell [dict remove $inputs SIGNOFF_NETLIST]
} -match glob -result {1 *SIGNOFF_NETLIST is not set*}

test pair-bench-exit-2 {a header that does not exist exits non-zero} -body {
    run_bench $cell [dict replace $inputs SIGNOFF_HEADER [case no_such_header.spice]]
} -match glob -result {1 *SIGNOFF_HEADER names no readable file*}

test pair-bench-exit-3 {a cell with other ports exits non-zero} -body {
    run_bench $cell [dict replace $inputs SIGNOFF_NETLIST [case pair_three_ports.spice]]
} -match glob -result {1 *has ports 'DA DB GA'*expected DA DB GA GB S B*}

test pair-bench-exit-4 {a cell that the netlist lacks exits non-zero} -body {
    run_bench crescent_pair_n_w2_nf4_l0p15 $inputs
} -match glob -result {1 *no subcircuit crescent_pair_n_w2_nf4_l0p15*}

test pair-bench-exit-5 {a failed simulation exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice fail]]
} -match glob -result {1 *ngspice failed*}

test pair-bench-exit-6 {a garbled ngspice log exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case pair_ngspice_garbled.out]]]
} -match glob -result {1 *is not a finite number*}

test pair-bench-exit-7 {a log cut after the operating point exits non-zero} -body {
    run_bench $cell [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice [case pair_ngspice_cut.out]]]
} -match glob -result {1 *found 0*}

test pair-bench-exit-8 {figures of a good log} -body {
    lassign [run_bench $cell [dict replace $inputs \
        CRESCENT_NGSPICE [fake_ngspice [case pair_ngspice_good.out]]]] status output
    list $status $output
} -result [list 0 "imbalance_pct = 16.9130\nc_da_ff = 12.6259\nc_db_ff = 10.7994\nvs_v = 1.3175"]

# -----------------------------------------------------------------------------
# Proofs in ngspice
# -----------------------------------------------------------------------------

# The stand-in's capacitors are known exactly, so the reading holds the sign,
# the 2 pi f scaling and which drain is which; a factor of 2 anywhere moves
# a figure by far more than the 0.01 fF allowed.
test pair-bench-run-1 {known capacitors read back exactly} -body {
    set directory [file join $scratch standin]
    lassign [run_bench $cell [dict replace $inputs SIGNOFF_DIR $directory]] status output
    if {$status} {
        error $output
    }
    set init [benchkit::read_text [file join $directory .spiceinit]]
    list [expr {abs([figure $output c_da_ff] - 24.0) < 0.01}] \
        [expr {abs([figure $output c_db_ff] - 20.0) < 0.01}] \
        [expr {abs([figure $output imbalance_pct] - 20.0) < 0.01}] \
        [figure $output vs_v] [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1 1.1600 1}

# The LVS schematic holds two equal kit devices, so the kit run must read no
# imbalance at all, with the tail node between the drains and the supply.
test pair-bench-run-2 {the schematic with the kit at tt reads no imbalance} -body {
    set directory [file join $scratch kit]
    lassign [run_bench $cell [dict replace $inputs SIGNOFF_DIR $directory \
        SIGNOFF_HEADER $kit_header \
        SIGNOFF_NETLIST [file join $root primitives cells $cell.spice]]] status output
    if {$status} {
        error $output
    }
    list [figure $output imbalance_pct] [expr {[figure $output c_da_ff] > 1.0}]
} -result {0.0000 1}

file delete -force $scratch
cleanupTests
