# =============================================================================
# spiral.tcl               spiral resistance and capacitance testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root primitives benches common.tcl]

namespace eval spiralbench {
    variable drive 1e-3
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# The pi model's figures for one cell at the bench temperature.
proc spiralbench::model {parameters temp} {
    set model [crescent::spiral_model $parameters $temp]
    return [dict create \
        r_body  [dict get $model r_winding] \
        r_rm5   [dict get $model r_rm5]     \
        c_shunt [dict get $model c_shunt]   \
        l       [dict get $model l]         \
    ]
}

# -----------------------------------------------------------------------------
# Extracted capacitance
# -----------------------------------------------------------------------------

# Magic puts the winding's capacitance on its joint nets and on floating
# nodes of the rm5 pieces. Every capacitor from a node other than A and B to
# the substrate is counted; the lead and underpass belong to A and B.
proc spiralbench::winding_capacitance {netlist cell} {
    set lines [benchkit::subckt_lines $netlist $cell]
    set substrate {}
    foreach words $lines {
        set name [string tolower [lindex $words 0]]
        if {[string index $name 0] eq "r" && [llength $words] >= 4
                && [lindex $words 2] eq "0"
                && [string match -nocase *substrate* [lindex $words 1]]} {
            lappend substrate [lindex $words 1]
        }
    }
    set substrate [lsort -unique $substrate]
    if {[llength $substrate] != 1} {
        error "$cell: expected one substrate node tied to 0, found '$substrate'"
    }

    set total 0.0
    set count 0
    foreach words $lines {
        if {[string tolower [string index [lindex $words 0] 0]] ne "c"} { continue }
        if {[llength $words] < 4} {
            error "$cell: capacitor line '[join $words]' is cut short"
        }
        lassign $words - node1 node2 value
        set nodes [list $node1 $node2]
        if {$substrate ni $nodes} { continue }
        set other [expr {$node1 eq $substrate ? $node2 : $node1}]
        if {$other in {A B}} { continue }
        if {![string is double -strict $value] || $value < 0} {
            error "$cell: capacitor value '$value' is not a plain number"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "$cell: no winding capacitance to the substrate in $netlist"
    }
    return $total
}

# -----------------------------------------------------------------------------
# Extracted resistance
# -----------------------------------------------------------------------------

# One deck holds every cell, each driven from A with a DC current source into
# B at ground, so R = V(A) / I.
proc spiralbench::write_deck {path header netlist cells} {
    variable drive
    set channel [open $path w]
    puts $channel "* spiral DC resistance testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ""
    set index 0
    foreach cell $cells {
        puts $channel "x$index a$index 0 $cell"
        puts $channel "i$index 0 a$index dc $drive"
        incr index
    }
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    for {set index 0} {$index < [llength $cells]} {incr index} {
        puts $channel "let r$index = v(a$index) / $drive"
        puts $channel "echo \"spiral_r$index \$&r$index\""
    }
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc spiralbench::resistance {log index} {
    set value [benchkit::tagged $log spiral_r$index]
    if {$value <= 0 || $value > 1e6} {
        error "spiral_r$index in $log is not a plausible resistance ($value ohm)"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc spiralbench::main {cells} {
    if {[llength $cells] == 0} {
        error "usage: tclsh spiral.tcl CELL ..."
    }
    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set temp      [benchkit::input SIGNOFF_TEMP]
    file mkdir $directory

    set parameters {}
    foreach cell $cells {
        lappend parameters [crescent::spiral_parse_name $cell]
        set ports [benchkit::ports $netlist $cell]
        if {$ports ne {A B}} {
            error "$cell has ports '$ports' in $netlist, expected A B"
        }
    }

    set deck [file join $directory spiral.sp]
    set log  [file join $directory spiral.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cells
    benchkit::ngspice $directory $deck $log

    set index 0
    foreach cell $cells shape $parameters {
        set model [model $shape $temp]
        set r_sim [resistance $log $index]
        set c_sim [winding_capacitance $netlist $cell]
        set r_body [dict get $model r_body]
        set r_rm5  [dict get $model r_rm5]
        set c_model [dict get $model c_shunt]
        puts [format "r_err_pct = %.4f"     [expr {100.0 * ($r_sim - $r_body) / $r_body}]]
        puts [format "c_err_pct = %.4f"     [expr {100.0 * ($c_sim - $c_model) / $c_model}]]
        puts [format "r_rm5_err_pct = %.4f" [expr {100.0 * ($r_sim - $r_rm5) / $r_rm5}]]
        puts [format "r_sim_ohm = %.5f"     $r_sim]
        puts [format "r_model_ohm = %.5f"   $r_body]
        puts [format "c_sim_ff = %.3f"      [expr {$c_sim * 1e15}]]
        puts [format "c_model_ff = %.3f"    [expr {$c_model * 1e15}]]
        puts [format "l_nh = %.4f"          [expr {[dict get $model l] * 1e9}]]
        incr index
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spiralbench::main $::argv} message]} {
        puts stderr "spiral.tcl: $message"
        exit 1
    }
    exit 0
}
