# =============================================================================
# common.tcl               shared procedures of the comparator testbenches
# =============================================================================

namespace eval compbench {
    variable ports {inp inn clk outp outn vdd vss}

    # Clock edges of 100 ps, as the receiver's clock buffer gives them. The
    # kickback figure scales with the edge rate.
    variable edge 100e-12

    # Load of each output, about one logic gate's input.
    variable cload 10e-15

    # At DC with the clock low only the bias branch and the preamp draw
    # current, about 21 uA at tt and 30 uA at ff, 1.98 V. A state over 1 mA
    # is none that the cell reaches: an output latch held half-way draws
    # under 0.3 mA.
    variable current_max 1e-3

    # Every node is driven by a device between the rails, so at DC none lies
    # further out than a solver's rounding.
    variable margin 0.1

    # Levels: a latch node is reset above reset_level of vdd and resolved
    # when the two differ by resolve_level of vdd; an output is high above
    # high_level and low under low_level of vdd.
    variable reset_level   0.9
    variable resolve_level 0.8
    variable high_level    0.9
    variable low_level     0.1
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

proc compbench::arguments {script arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh $script CELL"
    }
    set cell [lindex $arguments 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell name '$cell' is not a plain word"
    }
    return $cell
}

proc compbench::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1e300}]
}

# The run's settings from signoff: files, folder, supply, temperature,
# input common mode and clock.
proc compbench::inputs {} {
    set result [dict create \
        header    [file normalize [benchkit::input_file SIGNOFF_HEADER]] \
        netlist   [file normalize [benchkit::input_file SIGNOFF_NETLIST]] \
        directory [file normalize [benchkit::input SIGNOFF_DIR]] \
    ]
    foreach {key name} {vdd SIGNOFF_VDD temp SIGNOFF_TEMP vcm SIGNOFF_VCM fclk SIGNOFF_FCLK} {
        set value [benchkit::input $name]
        if {![finite $value]} {
            error "$name = '$value' is not a number"
        }
        dict set result $key $value
    }
    dict with result {
        if {!($vdd > 0.5) || $vdd > 5} {
            error "SIGNOFF_VDD = $vdd V is no supply of this cell"
        }
        if {!($vcm > 0) || $vcm >= $vdd} {
            error "SIGNOFF_VCM = $vcm V does not lie between the rails"
        }
        if {!($fclk > 0) || $fclk > 1e9} {
            error "SIGNOFF_FCLK = $fclk Hz is not a clock of at most 1 GHz"
        }
    }
    file mkdir [dict get $result directory]
    return $result
}

# Instance line with each port on its own net and vss on ground, so that
# the port order of the netlist does not matter.
proc compbench::instance {netlist cell} {
    variable ports
    set found [benchkit::ports $netlist $cell]
    set lower [string tolower $found]
    if {[lsort $lower] ne [lsort $ports] || [llength $found] != [llength $ports]} {
        error "$cell has ports '$found' in $netlist, expected [join $ports {, }]"
    }
    set nets [lmap port $lower {expr {$port eq "vss" ? "0" : $port}}]
    return "xdut [join $nets] $cell"
}

# Clock settings of the decks: rising edge at half a period, high for half a
# period. Samples are taken 2 % of a period before each phase ends.
proc compbench::clock {fclk} {
    variable edge
    set period [expr {1.0 / $fclk}]
    if {$period < 40 * $edge} {
        error "a clock of $fclk Hz leaves too little of each phase for the 100 ps edges"
    }
    return [dict create \
        period $period \
        edge   $edge \
        delay  [expr {$period / 2}] \
        width  [expr {$period / 2 - $edge}] \
        early  [expr {0.02 * $period}] \
    ]
}

# PWL points of a source that only sets time points: one every step for span
# after each of the given times. ngspice interpolates a crossing or a peak
# between time points, and left alone it steps about 100 ps across the
# output edges, which read the decision time of a test comparator 30 ps long.
proc compbench::time_grid {times {span 1.2e-9} {step 10e-12}} {
    set points {}
    set count [expr {int(round($span / $step))}]
    foreach start [lsort -real $times] {
        for {set index 0} {$index <= $count} {incr index} {
            lappend points [format %.9g [expr {$start + $index * $step}]] 0
        }
    }
    if {![llength $points]} {
        error "no time for the time grid"
    }
    return [join $points " "]
}

proc compbench::op_bounds {vdd} {
    variable current_max
    variable margin
    return [dict create supply vsupply current_max $current_max \
        low 0.0 high $vdd margin $margin]
}

# The values that every deck fills in.
proc compbench::deck_values {inputs instance} {
    variable cload
    set clock [clock [dict get $inputs fclk]]
    return [dict create \
        HEADER   [dict get $inputs header] \
        NETLIST  [dict get $inputs netlist] \
        INSTANCE $instance \
        VDD      [dict get $inputs vdd] \
        VCM      [dict get $inputs vcm] \
        PERIOD   [format %.6g [dict get $clock period]] \
        EDGE     [format %.6g [dict get $clock edge]] \
        DELAY    [format %.6g [dict get $clock delay]] \
        WIDTH    [format %.6g [dict get $clock width]] \
        CLOAD    [format %.6g $cload] \
    ]
}

# -----------------------------------------------------------------------------
# Logs and tables
# -----------------------------------------------------------------------------

# ngspice goes on after an aborted analysis and reports it without an error
# line, and a failed measure leaves a line of its own.
proc compbench::check_log {log temp} {
    set text [benchkit::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {simulation\(s\) aborted|timestep too small|\mfailed!|^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    benchkit::check_temperature $log $temp
}

proc compbench::check_ramp {log tag ramp} {
    set logged [benchkit::tagged $log $tag]
    if {$logged != $ramp} {
        error "the deck ran with $tag $logged, the bench asked for $ramp"
    }
}

# Rows of a wrdata table written with wr_singlescale and wr_vecnames. The
# header must name the columns, every field must be a finite number and the
# scale must rise.
proc compbench::read_table {path columns} {
    if {![file isfile $path]} {
        error "no table $path"
    }
    set lines [split [string trim [benchkit::read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne [string tolower $columns]} {
        error "$path has columns '$header', expected '$columns'"
    }
    set rows {}
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number holds '$field', which is not a finite number"
            }
        }
        set scale [lindex $fields 0]
        if {$previous ne "" && $scale < $previous} {
            error "$path line $number goes back in time ($scale after $previous)"
        }
        set previous $scale
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Value of a column at a time, interpolated between the rows around it.
proc compbench::value_at {rows column time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error "time $time lies outside the table ([lindex $rows 0 0] to [lindex $rows end 0])"
    }
    set previous [lindex $rows 0]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    return [lindex $rows end $column]
}

# First time in [start, stop] at which a column crosses level in the given
# sense (rise or fall), interpolated, or "" when it does not.
proc compbench::crossing {rows column level sense start stop} {
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $start} {
            set previous $row
            continue
        }
        if {$t > $stop && $previous ne "" && [lindex $previous 0] > $stop} {
            break
        }
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            set crossed [expr {$sense eq "rise" ? ($v0 < $level && $v1 >= $level)
                : ($v0 > $level && $v1 <= $level)}]
            if {$crossed} {
                set t0 [lindex $previous 0]
                set time [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v1 - $v0)}]
                if {$time >= $start && $time <= $stop} {
                    return $time
                }
            }
        }
        set previous $row
    }
    return ""
}

# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

# "" when both latch nodes are reset, else the reason.
proc compbench::reset_fault {vdd latch_p latch_n} {
    variable reset_level
    set floor [expr {$reset_level * $vdd}]
    if {$latch_p < $floor || $latch_n < $floor} {
        return [format "the latch nodes did not reset (latch_p %.3f V, latch_n %.3f V, under %.3f V)" \
            $latch_p $latch_n $floor]
    }
    return ""
}

# The decision (1 for outp high) of resolved latch nodes and outputs that
# agree, or an error that says what is wrong.
proc compbench::decision {vdd latch_p latch_n outp outn} {
    variable resolve_level
    variable high_level
    variable low_level
    if {abs($latch_p - $latch_n) < $resolve_level * $vdd} {
        error [format "the latch nodes did not resolve (latch_p %.3f V, latch_n %.3f V)" $latch_p $latch_n]
    }
    set high [expr {$high_level * $vdd}]
    set low  [expr {$low_level * $vdd}]
    if {$outp >= $high && $outn <= $low} {
        set outputs 1
    } elseif {$outn >= $high && $outp <= $low} {
        set outputs 0
    } else {
        error [format "the outputs are no decision (outp %.3f V, outn %.3f V)" $outp $outn]
    }
    if {$outputs != ($latch_p > $latch_n)} {
        error [format "the outputs (outp %.3f V) disagree with the latch (latch_p %.3f V, latch_n %.3f V)" \
            $outp $latch_p $latch_n]
    }
    return $outputs
}
