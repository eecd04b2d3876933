# =============================================================================
# pnp.tcl                  pnp array delta-Vbe testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require crescent
source [file join $root primitives benches common.tcl]

namespace eval pnpbench {
    variable current   1e-6
    variable ratio     8
    variable tag       pnp_dvbe_volt
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable kelvin    273.15
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# E1 and the whole E8 group take the same emitter current, so the current
# density ratio is 8. Base and collector are at ground. At 1 uA the E1 unit
# runs far below the knee current of the 3.40 um model (386 uA) and the
# emitter resistance drops microvolts, while the E8 units at 125 nA stay
# clear of the low-current recombination term.
proc pnpbench::write_deck {path header netlist cell ports temp} {
    variable current
    variable tag
    set nodes {}
    foreach port $ports {
        lappend nodes [dict get {E1 e1 E8 e8 B 0 C 0} $port]
    }
    set channel [open $path w]
    puts $channel "* pnp array delta-Vbe testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ".temp $temp"
    puts $channel ""
    puts $channel "xdut [join $nodes] $cell"
    puts $channel "ie1 0 e1 dc $current"
    puts $channel "ie8 0 e8 dc $current"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let dvbe = v(e1) - v(e8)"
    puts $channel "echo \"$tag \$&dvbe\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# kT/q ln 8 in V at a temperature in degC
proc pnpbench::ideal {temp} {
    variable ratio
    variable boltzmann
    variable charge
    variable kelvin
    if {![string is double -strict $temp] || $temp != $temp} {
        error "temperature '$temp' is not a number"
    }
    return [expr {$boltzmann * ($temp + $kelvin) / $charge * log($ratio)}]
}

# delta-Vbe in V from an ngspice log; anything else is an error
proc pnpbench::read_result {log} {
    variable tag
    set value [benchkit::tagged $log $tag]
    if {$value <= 0 || $value > 0.2} {
        error "'$tag' in $log is not a plausible delta-Vbe ($value V)"
    }
    return $value
}

# The figure's kT/q must be taken at the temperature that ngspice ran at, so
# the log's analysis temperature is held to the one that signoff set.
proc pnpbench::read_temperature {log} {
    set text [benchkit::read_text $log]
    set values [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text]
    if {[llength $values] != 2} {
        error "expected one analysis temperature in $log, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "analysis temperature in $log is not a number ($value)"
    }
    return $value
}

# dvbe_err_pct and dvbe_mv from a log and the simulation temperature
proc pnpbench::figures {log temp} {
    set dvbe  [read_result $log]
    set simulated [read_temperature $log]
    if {abs($simulated - $temp) > 1e-6} {
        error "ngspice ran at $simulated degC, not at $temp degC"
    }
    set ideal [ideal $temp]
    return [dict create \
        dvbe_err_pct [expr {100.0 * ($dvbe - $ideal) / $ideal}] \
        dvbe_mv      [expr {1e3 * $dvbe}] \
    ]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc pnpbench::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh pnp.tcl CELL"
    }
    set cell [lindex $arguments 0]
    crescent::pnp_array_parse_name $cell

    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set temp      [benchkit::input SIGNOFF_TEMP]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    ideal $temp
    file mkdir $directory
    set ports [benchkit::ports $netlist $cell]
    if {[lsort $ports] ne {B C E1 E8}} {
        error "$cell has ports '$ports' in $netlist, expected E1 E8 B C"
    }

    set deck [file join $directory pnp.sp]
    set log  [file join $directory pnp.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cell $ports $temp
    benchkit::ngspice $directory $deck $log
    set figures [figures $log $temp]

    puts [format "dvbe_err_pct = %.4f" [dict get $figures dvbe_err_pct]]
    puts [format "dvbe_mv = %.4f" [dict get $figures dvbe_mv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pnpbench::main $::argv} message]} {
        puts stderr "pnp.tcl: $message"
        exit 1
    }
    exit 0
}
