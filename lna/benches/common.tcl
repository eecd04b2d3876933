# =============================================================================
# common.tcl               shared procedures of the LNA testbenches
# =============================================================================

namespace eval lnabench {
    variable ports {rfin rfout vdd vss}

    # No state of the LNA draws more: the reference sets every branch, and
    # the budget plans 3.7 mA. It is four times that, well clear of the
    # 4.2 mA read at ff and 1.98 V, so a real state over the 5 mA of the idd
    # row is still measured and judged there.
    variable current_max 15e-3
}

# -----------------------------------------------------------------------------
# Arguments and spiral list
# -----------------------------------------------------------------------------

# CELL and the optional spiral list file.
proc lnabench::arguments {script arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh $script CELL ?SPIRAL_LIST?"
    }
    lassign $arguments cell spirals
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell name '$cell' is not a plain word"
    }
    return [list $cell $spirals]
}

# A spiral list holds one line per spiral,
#     spiral NAME NET_A NET_B INDUCTANCE_H ?KEY=VALUE ...? ?SUBCKT?
# with blank lines and lines starting with # ignored. SUBCKT defaults to the
# cell under test. The inductance, and the resistance r when it is given, are
# placed in series with the spiral's res_generic_m5 chain at NET_A. The keys
# c_a, c_b and c_ab (F) add the model's shunt C from each terminal to the net
# named by ground and its overlap C across the terminals, for a schematic
# that holds no winding capacitance.
proc lnabench::read_spirals {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "spiral list $path is not a readable file"
    }
    set keys {r resistance c_a c_a c_b c_b c_ab c_ab ground ground}
    set records {}
    set number 0
    foreach line [split [benchkit::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set plain {}
        set options {}
        foreach word $words {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                if {![dict exists $keys $key] || $value eq ""} {
                    error "spiral list $path line $number has a bad setting '$word': [string trim $line]"
                }
                dict set options [dict get $keys $key] $value
            } else {
                lappend plain $word
            }
        }
        if {[lindex $plain 0] ne "spiral" || [llength $plain] ni {5 6}} {
            error "spiral list $path line $number is not 'spiral NAME NET_A NET_B INDUCTANCE_H ?KEY=VALUE ...? ?SUBCKT?': [string trim $line]"
        }
        lassign $plain - name a b inductance subckt
        if {$subckt eq ""} {
            set subckt $cell
        }
        lappend records [dict merge [dict create name $name a $a b $b inductance $inductance subckt $subckt] $options]
    }
    if {![llength $records]} {
        error "spiral list $path names no spiral"
    }
    return $records
}

# Copies the netlist with every spiral's inductance inserted. The insertion
# also runs with no list, so a res_generic_m5 that no spiral claims fails.
proc lnabench::prepare_netlist {netlist cell spirals directory} {
    set records {}
    if {$spirals ne ""} {
        set records [read_spirals $spirals $cell]
    }
    set out [file join $directory dut.spice]
    crescent::spiral_insert_file $netlist $out $records
    return $out
}

# -----------------------------------------------------------------------------
# Device under test
# -----------------------------------------------------------------------------

# Instance line with each port on its own net and vss on ground, so the
# port order of the netlist does not matter.
proc lnabench::instance {netlist cell} {
    variable ports
    set found [benchkit::ports $netlist $cell]
    set lower [lsort [string tolower $found]]
    if {$lower ne [lsort $ports] || [llength $found] != [llength $ports]} {
        error "$cell has ports '$found' in $netlist, expected [join $ports {, }]"
    }
    set nets {}
    foreach port $found {
        set port [string tolower $port]
        lappend nets [expr {$port eq "vss" ? "0" : $port}]
    }
    return "xdut [join $nets] $cell"
}

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# Bounds of a state that the LNA can reach: a supply current above zero and
# below current_max, and every node within a diode drop of the rails.
proc lnabench::op_bounds {vdd} {
    variable current_max
    return [dict create supply vsupply current_max $current_max \
        low 0.0 high $vdd margin 0.7]
}

# The deck echoes the ramp setting that it ran with, which must be the one
# that the bench asked for.
proc lnabench::check_ramp {log tag ramp} {
    set logged [benchkit::tagged $log $tag]
    if {$logged != $ramp} {
        error "the deck ran with $tag $logged, the bench asked for $ramp"
    }
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

# ngspice goes on after an aborted analysis and reports it without an
# error line, so those messages fail the run here.
proc lnabench::check_aborted {log} {
    foreach line [split [benchkit::read_text $log] \n] {
        if {[regexp -nocase {simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# Rows of a wrdata table written with wr_singlescale and wr_vecnames. The
# header must name the scale and the columns, and every field must be a
# finite number.
proc lnabench::read_table {path columns count} {
    if {![file isfile $path]} {
        error "no table $path"
    }
    set lines [split [string trim [benchkit::read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lrange $header 1 end]] ne [string tolower $columns]} {
        error "$path has columns '[lrange $header 1 end]', expected '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] + 1} {
            error "$path line $number has [llength $fields] fields, expected [expr {[llength $columns] + 1}]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number holds '$field', which is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        error "$path has [llength $rows] rows, expected $count"
    }
    return $rows
}

proc lnabench::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1e300}]
}

# Checks that a table's scale runs from start to stop in count equal steps.
proc lnabench::check_scale {rows start stop count what} {
    if {[llength $rows] != $count} {
        error "$what has [llength $rows] points, expected $count"
    }
    set step [expr {($stop - $start) / ($count - 1.0)}]
    set index 0
    foreach row $rows {
        set expected [expr {$start + $index * $step}]
        if {abs([lindex $row 0] - $expected) > 1e-6 * abs($step)} {
            error "$what point $index is at [lindex $row 0], expected $expected"
        }
        incr index
    }
}

# Lowest or highest value of a column and the scale value where it lies.
# Equal values keep the first.
proc lnabench::extreme {rows column sense} {
    if {![llength $rows]} {
        error "no rows to search"
    }
    set best {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$best eq ""
                || ($sense eq "min" && $value < [lindex $best 0])
                || ($sense eq "max" && $value > [lindex $best 0])} {
            set best [list $value [lindex $row 0]]
        }
    }
    return $best
}
