# =============================================================================
# mim.tcl                  MiM array capacitance testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require crescent

namespace eval mimbench {
    variable frequency 1e6
    variable tag       mim_c_farad
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

proc mimbench::input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc mimbench::input_file {name} {
    set path [input $name]
    if {![file isfile $path] || ![file readable $path]} {
        error "$name names no readable file ($path)"
    }
    return $path
}

# Ports of the cell's subcircuit in the extracted netlist, in order.
proc mimbench::ports {netlist cell} {
    set channel [open $netlist r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [lindex $words 1] eq $cell} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                set word
            }]
        }
    }
    error "no subcircuit $cell in $netlist"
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

# ngspice output goes to the log and never to stdout, where signoff would read
# any "name = number" line as a figure. CRESCENT_NGSPICE replaces the command
# for the bench's own tests.
proc mimbench::simulate {directory deck log} {
    set command ngspice
    if {[info exists ::env(CRESCENT_NGSPICE)] && $::env(CRESCENT_NGSPICE) ne ""} {
        set command $::env(CRESCENT_NGSPICE)
    }
    # one thread, kept beside any init lines that signoff wrote
    set init_path [file join $directory .spiceinit]
    set init_text ""
    if {[file exists $init_path]} {
        set channel [open $init_path r]
        set init_text [read $channel]
        close $channel
    }
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $init_text]} {
        set channel [open $init_path a]
        puts $channel "set num_threads=1"
        close $channel
    }

    set here [pwd]
    cd $directory
    set status [catch {exec {*}$command -b -o $log $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: [string trim $output]"
    }
}

# The capacitance in F from an ngspice log; anything else is an error.
proc mimbench::read_result {log} {
    variable tag
    if {![file isfile $log]} {
        error "no ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set values [regexp -all -inline -line "^$tag\\s+(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "expected one '$tag' line in $log, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "'$tag' in $log is not a finite number ($value)"
    }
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

    set header    [input_file SIGNOFF_HEADER]
    set netlist   [input_file SIGNOFF_NETLIST]
    set directory [file normalize [input SIGNOFF_DIR]]
    file mkdir $directory
    set ports [ports $netlist $cell]
    if {[llength $ports] != 2} {
        error "$cell has ports '$ports' in $netlist, expected exactly top and bottom"
    }

    set deck [file join $directory mim.sp]
    set log  [file join $directory mim.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cell
    simulate $directory $deck $log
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
