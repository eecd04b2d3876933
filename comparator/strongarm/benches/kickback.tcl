# =============================================================================
# kickback.tcl             comparator kickback testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root primitives benches common.tcl]
source [file join $root comparator strongarm benches common.tcl]

namespace eval kickbackbench {
    variable template [file join $::root comparator strongarm benches kickback.spice]
    variable source   10e3
    variable offset   0.005
    variable cycles   3
    variable columns  {time clock kick_p kick_n}
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# The largest departure of either input from its source over the run (V),
# which starts settled, so that every departure comes from the clock. The
# table must hold at least one rising and one falling clock edge.
proc kickbackbench::peak {rows vdd} {
    set half [expr {$vdd / 2.0}]
    set start [lindex $rows 0 0]
    set stop [lindex $rows end 0]
    foreach sense {rise fall} {
        if {[compbench::crossing $rows 1 $half $sense $start $stop] eq ""} {
            error "the clock makes no [expr {$sense eq "rise" ? "rising" : "falling"}] edge in the run"
        }
    }
    set peak 0.0
    foreach row $rows {
        foreach column {2 3} {
            set value [expr {abs([lindex $row $column])}]
            if {$value > $peak} {
                set peak $value
            }
        }
    }
    return $peak
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc kickbackbench::main {arguments} {
    variable template
    variable source
    variable offset
    variable cycles
    variable columns
    set cell [compbench::arguments kickback.tcl $arguments]
    set inputs [compbench::inputs]
    set directory [dict get $inputs directory]
    set vdd [dict get $inputs vdd]
    set vcm [dict get $inputs vcm]
    set clock [compbench::clock [dict get $inputs fclk]]
    set period [dict get $clock period]

    set values [compbench::deck_values $inputs [compbench::instance [dict get $inputs netlist] $cell]]
    dict unset values VCM
    dict set values VSOURCEP [expr {$vcm + $offset}]
    dict set values VSOURCEN [expr {$vcm - $offset}]
    dict set values RSOURCE  $source
    set edges {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend edges [expr {($cycle + 0.5) * $period}] [expr {($cycle + 1) * $period - [dict get $clock edge]}]
    }
    dict set values GRID     [compbench::time_grid $edges]
    dict set values TSTEP    [format %.6g [expr {$period / 100}]]
    dict set values STOP     [format %.6g [expr {$cycles * $period}]]

    set deck [file join $directory kickback.sp]
    set log  [file join $directory kickback.log]
    set ramp [benchkit::run_powered $directory $template $deck $log kickback_op.raw \
        {kickback.txt} $values [compbench::op_bounds $vdd]]

    benchkit::tagged $log kickback_done
    compbench::check_log $log [dict get $inputs temp]
    compbench::check_ramp $log kickback_ramp $ramp
    set rows [compbench::read_table [file join $directory kickback.txt] $columns]
    return [list kick_mv [format %.4f [expr {1e3 * [peak $rows $vdd]}]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    benchkit::run kickback.tcl kickbackbench::main $::argv
}
