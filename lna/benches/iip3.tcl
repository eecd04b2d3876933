# =============================================================================
# iip3.tcl                 LNA two-tone third-order intercept testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root netlist]
package require crescent_netlist
source [file join $root primitives benches common.tcl]
source [file join $root lna benches common.tcl]

# tones, power, window and step of iip3.spice
namespace eval iip3bench {
    variable template [file join $::root lna benches iip3.spice]
    variable z0       50
    variable tone1    2.44e9
    variable tone2    2.45e9
    variable pin      -30.0
    variable settle   10e-9
    variable window   100e-9
    variable step     5e-12
}

# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

# Peak amplitude of one frequency over a whole number of its periods.
proc iip3bench::amplitude {times values frequency} {
    set real 0.0
    set imaginary 0.0
    set start [lindex $times 0]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    foreach time $times value $values {
        set phase [expr {$omega * ($time - $start)}]
        set real      [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / [llength $values]}]
}

proc iip3bench::dbm {amplitude} {
    variable z0
    if {!($amplitude > 0)} {
        error "a spectral line has no power"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $z0) / 1e-3)}]
}

# The figures from the load waveform: each tone's and product's power at
# the load, and the intercept from the mean tone power and the stronger of
# the two products.
proc iip3bench::figures {directory log ramp} {
    variable tone1
    variable tone2
    variable pin
    variable settle
    variable window
    variable step

    if {![file isfile $log]} {
        error "no ngspice log $log"
    }
    benchkit::tagged $log iip3_done
    lnabench::check_aborted $log
    lnabench::check_ramp $log iip3_ramp $ramp
    set count [expr {round($window / $step)}]
    set rows [lnabench::read_table [file join $directory iip3_wave.txt] {vload} [expr {$count + 1}]]
    lnabench::check_scale $rows $settle [expr {$settle + $window}] [expr {$count + 1}] "the load waveform"

    # the sample at the window's end belongs to the next window
    set rows   [lrange $rows 0 end-1]
    set times  [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row 1}]

    set lines [dict create \
        low   [expr {2.0 * $tone1 - $tone2}] \
        tone1 $tone1 \
        tone2 $tone2 \
        high  [expr {2.0 * $tone2 - $tone1}] \
    ]
    set power [dict create]
    dict for {name frequency} $lines {
        dict set power $name [dbm [amplitude $times $values $frequency]]
    }
    set fundamental [expr {([dict get $power tone1] + [dict get $power tone2]) / 2.0}]
    set product [expr {max([dict get $power low], [dict get $power high])}]
    return [dict create \
        iip3_dbm [expr {$pin + ($fundamental - $product) / 2.0}] \
        gain_db  [expr {$fundamental - $pin}] \
        im3_dbc  [expr {$product - $fundamental}] \
    ]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc iip3bench::main {arguments} {
    variable template
    lassign [lnabench::arguments iip3.tcl $arguments] cell spirals
    set header    [file normalize [benchkit::input_file SIGNOFF_HEADER]]
    set netlist   [file normalize [benchkit::input_file SIGNOFF_NETLIST]]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set vdd       [benchkit::input SIGNOFF_VDD]
    if {![lnabench::finite $vdd]} {
        error "SIGNOFF_VDD = '$vdd' is not a number"
    }
    file mkdir $directory

    set instance [lnabench::instance $netlist $cell]
    set dut [lnabench::prepare_netlist $netlist $cell $spirals $directory]

    set deck [file join $directory iip3.sp]
    set log  [file join $directory iip3.log]
    set values [dict create HEADER $header NETLIST $dut INSTANCE $instance VDD $vdd]
    set ramp [benchkit::run_powered $directory $template $deck $log iip3_op.raw {iip3_wave.txt} \
        $values [lnabench::op_bounds $vdd]]

    set values [figures $directory $log $ramp]
    return [list \
        iip3_dbm [format %.3f [dict get $values iip3_dbm]] \
        gain_db  [format %.3f [dict get $values gain_db]]  \
        im3_dbc  [format %.2f [dict get $values im3_dbc]]  \
    ]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    benchkit::run iip3.tcl iip3bench::main $::argv
}
