# =============================================================================
# decision.tcl             comparator decision testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root primitives benches common.tcl]
source [file join $root comparator strongarm benches common.tcl]

# The pattern starts high, because the output latch starts low, and holds
# five rising and five falling output edges and runs of two and three.
namespace eval decisionbench {
    variable template  [file join $::root comparator strongarm benches decision.spice]
    variable pattern   {1 0 0 1 1 0 1 0 0 0 1 1 1 0 1 0}
    variable overdrive 0.010
    variable slew      1e-9
    variable columns   {time clock output_p output_n latch_p latch_n}
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# PWL points of one input: the level of cycle 1 from the start, and each
# later level from a quarter period after the previous evaluation ends.
proc decisionbench::waveform {vcm sign period} {
    variable pattern
    variable overdrive
    variable slew
    set level [lmap bit $pattern {expr {$vcm + $sign * ($bit ? 0.5 : -0.5) * $overdrive}}]
    set points [list 0 [lindex $level 0]]
    for {set cycle 2} {$cycle <= [llength $pattern]} {incr cycle} {
        set change [expr {($cycle - 1) * $period + $period / 4}]
        lappend points [format %.6g $change] [lindex $level $cycle-2] \
            [format %.6g [expr {$change + $slew}]] [lindex $level $cycle-1]
    }
    return [list [lindex $level 0] [join $points " "]]
}

# Start of the clock edge of every cycle that turns the outputs over.
proc decisionbench::edges {period} {
    variable pattern
    set times {}
    set previous 0
    set cycle 0
    foreach bit $pattern {
        incr cycle
        if {$bit != $previous} {
            lappend times [expr {($cycle - 0.5) * $period}]
        }
        set previous $bit
    }
    return $times
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# wrong and t_ns from the table. A cycle whose outputs are no decision, or
# the wrong one, is wrong. Every cycle whose decision differs from the one
# before is timed from the clock's crossing of vdd / 2 to the later of the
# two outputs' crossings, and t_ns is the longest of those.
proc decisionbench::figures {rows vdd period early} {
    variable pattern
    set half [expr {$vdd / 2.0}]
    set wrong 0
    set times {}
    set rises 0
    set falls 0
    set previous 0
    set cycle 0
    foreach expected $pattern {
        incr cycle
        set edge [expr {($cycle - 0.5) * $period}]
        set end  [expr {$cycle * $period}]
        set sample [expr {$end - $early}]
        set values [lmap column {4 5 2 3} {compbench::value_at $rows $column $sample}]
        if {[catch {compbench::decision $vdd {*}$values} decided] || $decided != $expected} {
            incr wrong
        }

        if {$expected != $previous} {
            set clock_time [compbench::crossing $rows 1 $half rise \
                [expr {$edge - $period / 4}] [expr {$edge + $period / 4}]]
            if {$clock_time eq ""} {
                error "no rising clock edge near [format %.4g $edge] s"
            }
            set sense_p [expr {$expected ? "rise" : "fall"}]
            set sense_n [expr {$expected ? "fall" : "rise"}]
            set time_p [compbench::crossing $rows 2 $half $sense_p $clock_time $end]
            set time_n [compbench::crossing $rows 3 $half $sense_n $clock_time $end]
            if {$time_p ne "" && $time_n ne ""} {
                lappend times [expr {max($time_p, $time_n) - $clock_time}]
                if {$expected} { incr rises } else { incr falls }
            }
        }
        set previous $expected
    }
    if {$rises < 2 || $falls < 2} {
        error "only $rises rising and $falls falling output edges were timed ($wrong of [llength $pattern] decisions wrong)"
    }
    return [dict create wrong $wrong t [tcl::mathfunc::max {*}$times]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc decisionbench::main {arguments} {
    variable template
    variable pattern
    variable columns
    set cell [compbench::arguments decision.tcl $arguments]
    set inputs [compbench::inputs]
    set directory [dict get $inputs directory]
    set vdd [dict get $inputs vdd]
    set clock [compbench::clock [dict get $inputs fclk]]
    set period [dict get $clock period]

    set values [compbench::deck_values $inputs [compbench::instance [dict get $inputs netlist] $cell]]
    lassign [waveform [dict get $inputs vcm] 1 $period] vinp pwlp
    lassign [waveform [dict get $inputs vcm] -1 $period] vinn pwln
    dict unset values VCM
    dict set values VINP  $vinp
    dict set values VINN  $vinn
    dict set values PWLP  $pwlp
    dict set values PWLN  $pwln
    dict set values GRID  [compbench::time_grid [edges $period]]
    dict set values TSTEP [format %.6g [expr {$period / 100}]]
    dict set values STOP  [format %.6g [expr {[llength $pattern] * $period}]]

    set deck [file join $directory decision.sp]
    set log  [file join $directory decision.log]
    set ramp [benchkit::run_powered $directory $template $deck $log decision_op.raw \
        {decision.txt} $values [compbench::op_bounds $vdd]]

    benchkit::tagged $log decision_done
    compbench::check_log $log [dict get $inputs temp]
    compbench::check_ramp $log decision_ramp $ramp
    set rows [compbench::read_table [file join $directory decision.txt] $columns]
    set result [figures $rows $vdd $period [dict get $clock early]]
    return [list wrong [dict get $result wrong] t_ns [format %.4f [expr {1e9 * [dict get $result t]}]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    benchkit::run decision.tcl decisionbench::main $::argv
}
