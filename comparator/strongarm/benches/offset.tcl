# =============================================================================
# offset.tcl               comparator offset testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root primitives benches common.tcl]
source [file join $root comparator strongarm benches common.tcl]

# The range spans far beyond the offset rows' 24 mV, so that an offset
# outside it fails instead of reading as the end of the range.
namespace eval offsetbench {
    variable template [file join $::root comparator strongarm benches offset.spice]
    variable range    0.1
    variable steps    16
    variable codes    [expr {2 ** 15}]
    variable fields   {step code r1p r1n e1p e1n o1p o1n r2p r2n e2p e2n o2p o2n}
}

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

# The step records of a log, in order, as dicts keyed by fields, with the
# input vd (V) of each step's code added.
proc offsetbench::read_steps {log count range codes} {
    variable fields
    set text [benchkit::read_text $log]
    set records {}
    foreach {- rest} [regexp -all -inline -line {^offset_step (.*)$} $text] {
        set values [regexp -all -inline {\S+} $rest]
        if {[llength $values] != [llength $fields]} {
            error "a step line of $log holds [llength $values] values, expected [llength $fields]: $rest"
        }
        set record {}
        foreach name $fields value $values {
            if {![compbench::finite $value]} {
                error "$name of a step in $log is '$value', not a finite number"
            }
            dict set record $name $value
        }
        dict set record vd [expr {[dict get $record code] * $range / $codes}]
        if {[dict get $record step] != [llength $records]} {
            error "$log holds step [dict get $record step] where step [llength $records] belongs"
        }
        lappend records $record
    }
    if {[llength $records] != $count} {
        error "$log holds [llength $records] steps, expected $count"
    }
    return $records
}

# The decision of one step: both clock cycles must reset the latch and then
# resolve it, with outputs that agree. The second cycle decides.
proc offsetbench::step_decision {record vdd} {
    dict with record {}
    set where [format "step %d (%.6f mV)" $step [expr {1e3 * $vd}]]
    foreach {cycle p n} [list 1 $r1p $r1n 2 $r2p $r2n] {
        set fault [compbench::reset_fault $vdd $p $n]
        if {$fault ne ""} {
            error "$where, reset before cycle $cycle: $fault"
        }
    }
    foreach {cycle lp ln op on} [list 1 $e1p $e1n $o1p $o1n 2 $e2p $e2n $o2p $o2n] {
        if {[catch {compbench::decision $vdd $lp $ln $op $on} result]} {
            error "$where, cycle $cycle: $result"
        }
    }
    return $result
}

# The offset (V) from the step records: the two ends of the range must
# decide low then high, and every later step must lie at the middle of the
# range that the earlier decisions left.
proc offsetbench::search {records vdd range steps codes} {
    if {[llength $records] != $steps + 2} {
        error "the search holds [llength $records] steps, expected [expr {$steps + 2}]"
    }
    set low  [expr {-$range}]
    set high $range
    set ends {}
    foreach record [lrange $records 0 1] expected [list $low $high] {
        if {abs([dict get $record code] - $expected * $codes / $range) > 1e-6} {
            error [format "step %d put %.6f mV at the input, expected %.6f mV" \
                [dict get $record step] [expr {1e3 * [dict get $record code] * $range / $codes}] \
                [expr {1e3 * $expected}]]
        }
        lappend ends [step_decision $record $vdd]
    }
    set span [format "%g mV" [expr {1e3 * $range}]]
    switch -- [join $ends ""] {
        01 {}
        00 { error "both ends of +-$span decide low: the offset lies above +$span" }
        11 { error "both ends of +-$span decide high: the offset lies below -$span" }
        10 { error "the comparator decides high at -$span and low at +$span: its outputs are swapped" }
    }

    foreach record [lrange $records 2 end] {
        set middle [expr {($low + $high) / 2.0}]
        if {abs([dict get $record code] - $middle * $codes / $range) > 1e-6} {
            error [format "step %d put %.6f mV at the input, the search expected %.6f mV" \
                [dict get $record step] [expr {1e3 * [dict get $record code] * $range / $codes}] \
                [expr {1e3 * $middle}]]
        }
        if {[step_decision $record $vdd]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc offsetbench::values {inputs instance} {
    variable range
    variable steps
    variable codes
    set values [compbench::deck_values $inputs $instance]
    set clock [compbench::clock [dict get $inputs fclk]]
    dict with clock {}
    dict set values RANGE  $range
    dict set values STEPS  $steps
    dict set values CODES  $codes
    dict set values TSTEP  [format %.6g [expr {$period / 100}]]
    dict set values STOP   [format %.6g [expr {2 * $period}]]
    dict set values RESET_FIRST  [format %.6g [expr {$delay - $early}]]
    dict set values EVAL_FIRST   [format %.6g [expr {$period - $early}]]
    dict set values RESET_SECOND [format %.6g [expr {1.5 * $period - $early}]]
    dict set values EVAL_SECOND  [format %.6g [expr {2 * $period - $early}]]
    return $values
}

proc offsetbench::main {arguments} {
    variable template
    variable range
    variable steps
    variable codes
    set cell [compbench::arguments offset.tcl $arguments]
    set inputs [compbench::inputs]
    set directory [dict get $inputs directory]
    set vdd [dict get $inputs vdd]

    set instance [compbench::instance [dict get $inputs netlist] $cell]
    set deck [file join $directory offset.sp]
    set log  [file join $directory offset.log]
    set values [values $inputs $instance]
    set ramp [benchkit::run_powered $directory $template $deck $log offset_op.raw {} \
        $values [compbench::op_bounds $vdd]]

    benchkit::tagged $log offset_done
    compbench::check_log $log [dict get $inputs temp]
    compbench::check_ramp $log offset_ramp $ramp
    set tail [benchkit::tagged $log offset_tail]
    set records [read_steps $log [expr {$steps + 2}] $range $codes]
    set vos [search $records $vdd $range $steps $codes]
    return [list vos_mv [format %.4f [expr {1e3 * $vos}]] tail_vds_v [format %.4f $tail]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    benchkit::run offset.tcl offsetbench::main $::argv
}
