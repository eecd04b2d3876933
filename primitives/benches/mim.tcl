# =============================================================================
# mim.tcl                  MiM array capacitance testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root primitives benches common.tcl]

namespace eval mimbench {
    variable frequency 1e6
    variable tag       mim_c_farad
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# The top terminal is driven with 1 V AC and the bottom terminal is held at
# ground by a 0 V source, whose current gives C = Im(I) / (2 pi f). The
# substrate is ground, so neither plate's C to substrate passes through that
# source, and the figure is the kit device C plus the extracted coupling
# between the terminals.
proc mimbench::write_deck {path header netlist cell} {
    variable frequency
    variable tag
    set channel [open $path w]
    puts $channel "* MiM array capacitance testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ""
    puts $channel "xdut top bottom $cell"
    puts $channel "vtop    top    0 dc 0 ac 1"
    puts $channel "vbottom bottom 0 dc 0"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 $frequency $frequency"
    puts $channel "let c_bottom = imag(i(vbottom)) / (2 * pi * $frequency)"
    puts $channel "echo \"$tag \$&c_bottom\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# The capacitance in F from an ngspice log; anything else is an error.
proc mimbench::read_result {log} {
    variable tag
    set value [benchkit::tagged $log $tag]
    if {$value <= 0 || $value > 1e-6} {
        error "'$tag' in $log is not a plausible capacitance ($value F)"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc mimbench::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh mim.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set parameters [crescent::mim_array_parse_name $cell]
    set c_model [crescent::mim_array_capacitance $parameters]

    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    file mkdir $directory
    set ports [benchkit::ports $netlist $cell]
    if {[llength $ports] != 2} {
        error "$cell has ports '$ports' in $netlist, expected exactly top and bottom"
    }

    set deck [file join $directory mim.sp]
    set log  [file join $directory mim.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cell
    benchkit::ngspice $directory $deck $log
    set c_sim [read_result $log]

    puts [format "c_err_pct = %.4f" [expr {100.0 * ($c_sim - $c_model) / $c_model}]]
    puts [format "c_sim_pf = %.6f" [expr {$c_sim * 1e12}]]
    puts [format "c_model_pf = %.6f" [expr {$c_model * 1e12}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mimbench::main $::argv} message]} {
        puts stderr "mim.tcl: $message"
        exit 1
    }
    exit 0
}
