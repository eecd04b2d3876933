# =============================================================================
# comparator_benches.test  comparator benches on comparators with known figures
# =============================================================================

package require tcltest
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set known [file join $cases comparator_known.spice]
set benches [dict create \
    offset   [file join $root comparator strongarm benches offset.tcl] \
    decision [file join $root comparator strongarm benches decision.tcl] \
    kickback [file join $root comparator strongarm benches kickback.tcl] \
]
foreach bench [dict values $benches] {
    source $bench
}

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header [write_file [file join $scratch empty.spice] ""]

# -----------------------------------------------------------------------------
# Running a bench as signoff does
# -----------------------------------------------------------------------------

# Returns the exit status, stdout, stderr, the figures read from stdout and
# the run folder. A stdout line that is not a figure is kept as unparsed.
proc run_bench {bench cell {settings {}}} {
    set values [dict merge [dict create \
        SIGNOFF_HEADER  $::header \
        SIGNOFF_NETLIST $::known \
        SIGNOFF_DIR     [file join $::scratch run [incr ::run_count]] \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_TEMP    27 \
        SIGNOFF_VCM     0.7 \
        SIGNOFF_FCLK    1e7 \
        SIGNOFF_CORNER  tt \
        SIGNOFF_SEED    1 \
    ] $settings]
    set saved [array get ::env]
    dict for {name value} $values {
        if {$value eq "unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set errors [file join $::scratch errors.txt]
    set status [catch {
        exec [info nameofexecutable] [dict get $::benches $bench] $cell 2> $errors
    } output]
    foreach name [dict keys $values] {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    set stderr [string trim [benchkit::read_text $errors]]
    regsub {\n?child process exited abnormally$} $output "" output

    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {$line eq ""} { continue }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures unparsed $line
            continue
        }
        dict set figures $name $value
    }
    return [dict create status $status stdout $output stderr $stderr \
        figures $figures directory [dict get $values SIGNOFF_DIR]]
}

# One run for each bench and cell, kept for the tests below.
proc result {bench cell} {
    set key [list $bench $cell]
    if {![info exists ::results($key)]} {
        set ::results($key) [run_bench $bench $cell]
    }
    return $::results($key)
}

proc figure {result name} {
    if {[dict get $result status] != 0} {
        error "bench failed: [dict get $result stderr]"
    }
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Offset on known comparators
# -----------------------------------------------------------------------------

test comparator-offset-known-1 {an offset of 7 mV reads within 0.1 mV} -body {
    near [figure [result offset offset_7mv] vos_mv] 7.0 0.1
} -result 1

test comparator-offset-known-2 {an offset of 60 mV reads within 0.1 mV} -body {
    near [figure [result offset offset_60mv] vos_mv] 60.0 0.1
} -result 1

test comparator-offset-known-3 {the tail node 0.3 V under vdd reads as tail_vds_v} -body {
    figure [result offset offset_7mv] tail_vds_v
} -result 0.3000

test comparator-offset-known-4 {stdout holds exactly the two figures} -body {
    lsort [dict keys [dict get [result offset offset_7mv] figures]]
} -result {tail_vds_v vos_mv}

test comparator-offset-range-1 {an offset of 150 mV, beyond the range, fails and prints nothing} -body {
    set run [result offset offset_150mv]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {offset.tcl: both ends of +-100 mV decide low: the offset lies above +100 mV}}

test comparator-offset-range-2 {an offset of -150 mV fails the other way} -body {
    set run [result offset offset_minus_150mv]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {offset.tcl: both ends of +-100 mV decide high: the offset lies below -100 mV}}

test comparator-offset-range-3 {swapped outputs fail although the ends decide apart} -body {
    set run [result offset swapped]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {offset.tcl: the comparator decides high at -100 mV and low at +100 mV: its outputs are swapped}}

test comparator-offset-latch-1 {a latch that does not reset fails} -body {
    set run [result offset stuck]
    list [dict get $run status] [string match "*did not reset*" [dict get $run stderr]] \
        [dict get $run stdout]
} -result {1 1 {}}

test comparator-offset-latch-2 {a latch that does not resolve fails} -body {
    set run [result offset unresolved]
    list [dict get $run status] [string match "*did not resolve*" [dict get $run stderr]]
} -result {1 1}

# -----------------------------------------------------------------------------
# Search, from step records written here
# -----------------------------------------------------------------------------

# Step records of a comparator that trips at threshold (V): every step
# resets and resolves, and decides by the sign of vd - threshold.
proc steps_for {threshold {vdd 1.8} {range 0.1} {count 16}} {
    set codes [expr {2 ** 15}]
    set records {}
    set low [expr {-$range}]
    set high $range
    for {set step 0} {$step < $count + 2} {incr step} {
        set vd [expr {$step == 0 ? $low : ($step == 1 ? $high : ($low + $high) / 2.0)}]
        set decision [expr {$vd > $threshold}]
        set p [expr {$decision ? $vdd : 0.0}]
        set n [expr {$decision ? 0.0 : $vdd}]
        lappend records [dict create step $step code [expr {$vd / $range * $codes}] vd $vd \
            r1p $vdd r1n $vdd e1p $p e1n $n o1p $p o1n $n \
            r2p $vdd r2n $vdd e2p $p e2n $n o2p $p o2n $n]
        if {$step > 1} {
            if {$decision} { set high $vd } else { set low $vd }
        }
    }
    return $records
}

test comparator-search-1 {the search of a trip point at 12.3456 mV ends within one code} -body {
    set vos [offsetbench::search [steps_for 0.0123456] 1.8 0.1 16 [expr {2 ** 15}]]
    near $vos 0.0123456 [expr {0.1 / 2 ** 15}]
} -result 1

test comparator-search-2 {a trip point of -99.99 mV is found inside the range} -body {
    set vos [offsetbench::search [steps_for -0.09999] 1.8 0.1 16 [expr {2 ** 15}]]
    near $vos -0.09999 [expr {0.1 / 2 ** 15}]
} -result 1

test comparator-search-3 {a step off the middle of the range fails} -body {
    set records [steps_for 0.005]
    lset records 5 [dict replace [lindex $records 5] code 1.0]
    offsetbench::search $records 1.8 0.1 16 [expr {2 ** 15}]
} -returnCodes error -match glob -result {step 5 put 0.003052 mV at the input, the search expected *}

test comparator-search-4 {a search one step short fails} -body {
    offsetbench::search [lrange [steps_for 0.005] 0 end-1] 1.8 0.1 16 [expr {2 ** 15}]
} -returnCodes error -result {the search holds 17 steps, expected 18}

test comparator-search-5 {an end of the range other than -100 mV fails} -body {
    set records [steps_for 0.005]
    lset records 0 [dict replace [lindex $records 0] code -16384]
    offsetbench::search $records 1.8 0.1 16 [expr {2 ** 15}]
} -returnCodes error -result {step 0 put -50.000000 mV at the input, expected -100.000000 mV}

# -----------------------------------------------------------------------------
# Levels, just past each limit
# -----------------------------------------------------------------------------

test comparator-level-1 {latch nodes at 0.9 vdd count as reset} -body {
    compbench::reset_fault 1.8 1.8 [expr {0.9 * 1.8 + 1e-6}]
} -result {}

test comparator-level-2 {a latch node just under 0.9 vdd is no reset, on either side} -body {
    list [string match "*did not reset*" [compbench::reset_fault 1.8 [expr {0.9 * 1.8 - 1e-6}] 1.8]] \
        [string match "*did not reset*" [compbench::reset_fault 1.8 1.8 [expr {0.9 * 1.8 - 1e-6}]]]
} -result {1 1}

test comparator-level-3 {latch nodes 0.8 vdd apart resolve} -body {
    compbench::decision 1.8 [expr {0.8 * 1.8 + 1e-6}] 0.0 1.8 0.0
} -result 1

test comparator-level-4 {latch nodes just under 0.8 vdd apart do not resolve} -body {
    compbench::decision 1.8 [expr {0.8 * 1.8 - 1e-6}] 0.0 1.8 0.0
} -returnCodes error -match glob -result {the latch nodes did not resolve*}

test comparator-level-5 {outputs at 0.9 and 0.1 vdd decide, in both senses} -body {
    list [compbench::decision 1.8 1.8 0.0 [expr {0.9 * 1.8}] [expr {0.1 * 1.8}]] \
        [compbench::decision 1.8 0.0 1.8 [expr {0.1 * 1.8}] [expr {0.9 * 1.8}]]
} -result {1 0}

test comparator-level-6 {an output just under 0.9 vdd is no decision} -body {
    compbench::decision 1.8 1.8 0.0 [expr {0.9 * 1.8 - 1e-6}] 0.0
} -returnCodes error -match glob -result {the outputs are no decision*}

test comparator-level-7 {an output just over 0.1 vdd is no decision} -body {
    compbench::decision 1.8 0.0 1.8 [expr {0.1 * 1.8 + 1e-6}] 1.8
} -returnCodes error -match glob -result {the outputs are no decision*}

test comparator-level-8 {outputs against the latch fail} -body {
    compbench::decision 1.8 0.0 1.8 1.8 0.0
} -returnCodes error -match glob -result {the outputs (outp 1.800 V) disagree with the latch*}

# -----------------------------------------------------------------------------
# Step lines
# -----------------------------------------------------------------------------

proc step_log {lines} {
    write_file [file join $::scratch steps.log] [join $lines \n]\n
}

proc step_line {step code} {
    return "offset_step $step $code 1.8 1.8 1.8 0 1.8 0 1.8 1.8 1.8 0 1.8 0"
}

test comparator-steps-1 {step lines are read with their input} -body {
    set records [offsetbench::read_steps [step_log [list [step_line 0 -32768] [step_line 1 16384]]] \
        2 0.1 [expr {2 ** 15}]]
    list [dict get [lindex $records 0] vd] [dict get [lindex $records 1] vd]
} -result {-0.1 0.05}

test comparator-steps-2 {a garbled value fails} -body {
    offsetbench::read_steps [step_log [list [step_line 0 -32768] [string map {1.8 nan} [step_line 1 0]]]] \
        2 0.1 [expr {2 ** 15}]
} -returnCodes error -match glob -result {r1p of a step in * is 'nan', not a finite number}

test comparator-steps-3 {a short line fails} -body {
    offsetbench::read_steps [step_log [list [step_line 0 -32768] "offset_step 1 0 1.8"]] \
        2 0.1 [expr {2 ** 15}]
} -returnCodes error -match glob -result {a step line of * holds 3 values, expected 14*}

test comparator-steps-4 {a missing step fails} -body {
    offsetbench::read_steps [step_log [list [step_line 0 -32768] [step_line 2 0]]] \
        2 0.1 [expr {2 ** 15}]
} -returnCodes error -match glob -result {* holds step 2 where step 1 belongs}

test comparator-steps-5 {a log with too few steps fails} -body {
    offsetbench::read_steps [step_log [list [step_line 0 -32768]]] 2 0.1 [expr {2 ** 15}]
} -returnCodes error -match glob -result {* holds 1 steps, expected 2}

# -----------------------------------------------------------------------------
# Decision on known comparators
# -----------------------------------------------------------------------------

test comparator-decision-known-1 {a decision time of 0.3466 ns reads within 2 ps} -body {
    set run [result decision delay_347ps]
    list [figure $run wrong] [near [figure $run t_ns] 0.3466 0.002]
} -result {0 1}

test comparator-decision-known-2 {twice the time constant reads twice the time, 0.6931 ns} -body {
    near [figure [result decision delay_693ps] t_ns] 0.6931 0.002
} -result 1

test comparator-decision-known-3 {an offset beyond the overdrive fails with its wrong decisions} -body {
    set run [result decision offset_15mv]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {decision.tcl: only 0 rising and 0 falling output edges were timed (8 of 16 decisions wrong)}}

# A table of the decision deck's columns for the pattern, with each output
# edge a 10 ps ramp that ends rise or fall after the clock's 50 % point, and
# the cycles in wrong given the other decision.
proc decision_table {rise fall {wrong {}} {vdd 1.8} {period 100e-9}} {
    set pattern $decisionbench::pattern
    set edge 100e-12
    set rows {}
    set state 0
    set cycle 0
    lappend rows [list 0.0 0.0 0.0 $vdd $vdd $vdd]
    foreach bit $pattern {
        incr cycle
        if {$cycle in $wrong} {
            set bit [expr {!$bit}]
        }
        set start [expr {($cycle - 0.5) * $period}]
        set middle [expr {$start + $edge / 2}]
        set p [expr {$bit ? $vdd : 0.0}]
        set n [expr {$bit ? 0.0 : $vdd}]
        set old_p [expr {$state ? $vdd : 0.0}]
        set old_n [expr {$state ? 0.0 : $vdd}]
        lappend rows [list $start 0.0 $old_p $old_n $vdd $vdd]
        lappend rows [list [expr {$start + $edge}] $vdd $old_p $old_n $p $n]
        if {$bit != $state} {
            set delay [expr {$bit ? $rise : $fall}]
            lappend rows [list [expr {$middle + $delay - 5e-12}] $vdd $old_p $old_n $p $n]
            lappend rows [list [expr {$middle + $delay + 5e-12}] $vdd $p $n $p $n]
        }
        lappend rows [list [expr {$cycle * $period - $edge}] $vdd $p $n $p $n]
        lappend rows [list [expr {$cycle * $period}] 0.0 $p $n $vdd $vdd]
        set state $bit
    }
    return $rows
}

test comparator-decision-figures-1 {the slower of rising and falling edges is taken, 0.5 over 0.3 ns} -body {
    set result [decisionbench::figures [decision_table 0.3e-9 0.5e-9] 1.8 100e-9 2e-9]
    list [dict get $result wrong] [format %.4f [expr {1e9 * [dict get $result t]}]]
} -result {0 0.5000}

test comparator-decision-figures-2 {the same with the edges the other way round} -body {
    set result [decisionbench::figures [decision_table 0.5e-9 0.3e-9] 1.8 100e-9 2e-9]
    format %.4f [expr {1e9 * [dict get $result t]}]
} -result 0.5000

test comparator-decision-figures-3 {two cycles decided the other way count two wrong} -body {
    dict get [decisionbench::figures [decision_table 0.3e-9 0.3e-9 {3 9}] 1.8 100e-9 2e-9] wrong
} -result 2

test comparator-decision-figures-4 {an output left half-way counts wrong} -body {
    set rows [decision_table 0.3e-9 0.3e-9]
    set index [lsearch -index 0 -real -exact $rows [expr {16 * 100e-9 - 100e-12}]]
    lset rows $index 2 0.9
    dict get [decisionbench::figures $rows 1.8 100e-9 2e-9] wrong
} -result 1

# -----------------------------------------------------------------------------
# Kickback on known couplings
# -----------------------------------------------------------------------------

test comparator-kickback-known-1 {0.2 fF into 100 fF through 10 kohm reads 3.4259 mV within 0.5 %} -body {
    near [figure [result kickback coupled] kick_mv] 3.4259 [expr {0.005 * 3.4259}]
} -result 1

test comparator-kickback-known-2 {the larger coupling is found on either input} -body {
    expr {[figure [result kickback coupled] kick_mv] == [figure [result kickback coupled_swapped] kick_mv]}
} -result 1

test comparator-kickback-peak-1 {the largest departure is found in either column and either sign} -body {
    set rows {
        {0     0   0.001  -0.002}
        {1e-9  1.8 -0.003  0.001}
        {2e-9  0   0.0005 -0.0004}
    }
    set swapped [lmap row $rows {list {*}[lrange $row 0 1] [lindex $row 3] [lindex $row 2]}]
    list [kickbackbench::peak $rows 1.8] [kickbackbench::peak $swapped 1.8]
} -result {0.003 0.003}

test comparator-kickback-peak-2 {a run without a falling clock edge fails} -body {
    kickbackbench::peak {{0 0 0 0} {1e-9 1.8 0.001 0}} 1.8
} -returnCodes error -result {the clock makes no falling edge in the run}

# -----------------------------------------------------------------------------
# Inputs, tables and bounds
# -----------------------------------------------------------------------------

test comparator-input-1 {a missing SIGNOFF_VCM fails} -body {
    set run [run_bench kickback coupled {SIGNOFF_VCM unset}]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {kickback.tcl: SIGNOFF_VCM is not set}}

test comparator-input-2 {a garbled SIGNOFF_FCLK fails} -body {
    set run [run_bench kickback coupled {SIGNOFF_FCLK 10MHz}]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {kickback.tcl: SIGNOFF_FCLK = '10MHz' is not a number}}

test comparator-input-3 {a common mode at the supply fails} -body {
    set run [run_bench decision delay_347ps {SIGNOFF_VCM 1.8}]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {decision.tcl: SIGNOFF_VCM = 1.8 V does not lie between the rails}}

test comparator-input-4 {a cell without a clock port fails} -body {
    set run [run_bench offset no_clock]
    list [dict get $run status] [string match "*no_clock has ports*" [dict get $run stderr]]
} -result {1 1}

test comparator-input-5 {a missing netlist fails} -body {
    set run [run_bench offset offset_7mv [list SIGNOFF_NETLIST [file join $scratch none.spice]]]
    list [dict get $run status] [string match "*SIGNOFF_NETLIST names no readable file*" [dict get $run stderr]]
} -result {1 1}

test comparator-table-1 {a table with a garbled field fails} -body {
    compbench::read_table [write_file [file join $scratch t1.txt] \
        " time clock\n 0 0\n 1e-9 x\n"] {time clock}
} -returnCodes error -match glob -result {* line 3 holds 'x', which is not a finite number}

test comparator-table-2 {a table with other columns fails} -body {
    compbench::read_table [write_file [file join $scratch t2.txt] \
        " time v(clk)\n 0 0\n 1e-9 1\n"] {time clock}
} -returnCodes error -match glob -result {* has columns 'time v(clk)', expected 'time clock'}

test comparator-table-3 {a table that goes back in time fails} -body {
    compbench::read_table [write_file [file join $scratch t3.txt] \
        " time clock\n 0 0\n 2e-9 1\n 1e-9 1\n"] {time clock}
} -returnCodes error -match glob -result {* line 4 goes back in time*}

test comparator-table-4 {a missing table fails} -body {
    compbench::read_table [file join $scratch none.txt] {time clock}
} -returnCodes error -match glob -result {no table *}

test comparator-grid-1 {the time grid holds a point every 10 ps for 1.2 ns after each time} -body {
    set points [compbench::time_grid {2e-9 1e-9}]
    list [llength $points] [lindex $points 0] [lindex $points 240] [lindex $points 242]
} -result {484 1e-09 2.2e-09 2e-09}

test comparator-bound-1 {a supply current below zero fails after the ramp too} -body {
    set run [run_bench offset backfeed]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr] \
        [benchkit::read_text [file join [dict get $run directory] offset_start.log]]
} -result [list 1 {} {offset.tcl: the operating point breaks its bounds after a supply ramp too: the supply current is -0.9 mA, not above zero} \
    "op: the supply current is -0.9 mA, not above zero\nop after a supply ramp: the supply current is -0.9 mA, not above zero\n"]

test comparator-bound-2 {a node above the supply fails and is named} -body {
    set run [run_bench decision lifted]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {decision.tcl: the operating point breaks its bounds after a supply ramp too: node xdut.lift is at 2.3 V, above 1.9 V}}

file delete -force $scratch
cleanupTests
