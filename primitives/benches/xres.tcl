# =============================================================================
# xres.tcl                 res_xhigh_po serpentine resistance testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root primitives benches common.tcl]

namespace eval xresbench {
    variable tag   xres_r_ohm
    variable swing 0.01
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# P is driven with a DC current into N at ground, so R = V(P) / I. The
# current is set for about 10 mV across the cell, where the kit's voltage
# and substrate factors of each segment stay within 1e-5 of 1.
proc xresbench::write_deck {path header netlist cell ports drive} {
    variable tag
    set nodes [lmap port $ports {
        expr {$port eq "P" ? "p" : "0"}
    }]
    set channel [open $path w]
    puts $channel "* res_xhigh_po serpentine resistance testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ""
    puts $channel "xdut [join $nodes] $cell"
    puts $channel [format "idrive 0 p dc %.6e" $drive]
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel [format "let r_sim = v(p) / %.6e" $drive]
    puts $channel "echo \"$tag \$&r_sim\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# The resistance in ohm from an ngspice log; anything else is an error.
proc xresbench::read_result {log} {
    variable tag
    set value [benchkit::tagged $log $tag]
    if {!($value > 0) || $value > 1e9} {
        error "'$tag' in $log is not a plausible resistance ($value ohm)"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc xresbench::main {arguments} {
    variable swing
    if {[llength $arguments] != 1} {
        error "usage: tclsh xres.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set parameters [crescent::xres_serpentine_parse_name $cell]

    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set temp      [benchkit::input SIGNOFF_TEMP]
    file mkdir $directory
    set ports [benchkit::ports $netlist $cell]
    if {[lsort $ports] ne {N P}} {
        error "$cell has ports '$ports' in $netlist, expected P and N"
    }

    set r_model [crescent::xres_serpentine_resistance $parameters $temp]
    set drive [expr {$swing / $r_model}]

    set deck [file join $directory xres.sp]
    set log  [file join $directory xres.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cell $ports $drive
    benchkit::ngspice $directory $deck $log
    set r_sim [read_result $log]

    puts [format "r_err_pct = %.4f" [expr {100.0 * ($r_sim - $r_model) / $r_model}]]
    puts [format "r_sim_ohm = %.3f" $r_sim]
    puts [format "r_model_ohm = %.3f" $r_model]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {xresbench::main $::argv} message]} {
        puts stderr "xres.tcl: $message"
        exit 1
    }
    exit 0
}
