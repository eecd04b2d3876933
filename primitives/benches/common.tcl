# =============================================================================
# common.tcl               shared procedures of the command testbenches
# =============================================================================

namespace eval benchkit {}

# -----------------------------------------------------------------------------
# Inputs from signoff
# -----------------------------------------------------------------------------

proc benchkit::input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc benchkit::input_file {name} {
    set path [input $name]
    if {![file isfile $path] || ![file readable $path]} {
        error "$name names no readable file ($path)"
    }
    return $path
}

proc benchkit::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Ports of a subcircuit in a netlist, in order.
proc benchkit::ports {netlist cell} {
    set text [regsub -all {\n\+} [read_text $netlist] " "]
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

# Element lines of one subcircuit, continuation lines joined.
proc benchkit::subckt_lines {netlist cell} {
    set text [regsub -all {\n\+} [read_text $netlist] " "]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            return $lines
        }
        if {$inside && $first ne "" && ![string match {\**} $first]} {
            lappend lines $words
        }
    }
    error "no complete subcircuit $cell in $netlist"
}

# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

# ngspice output goes to the log and never to stdout, where signoff would read
# any "name = number" line as a figure. CRESCENT_NGSPICE replaces the command
# for the benches' own tests.
proc benchkit::ngspice {directory deck log} {
    set command ngspice
    if {[info exists ::env(CRESCENT_NGSPICE)] && $::env(CRESCENT_NGSPICE) ne ""} {
        set command $::env(CRESCENT_NGSPICE)
    }

    # one thread, kept beside any init lines that signoff wrote
    set init_path [file join $directory .spiceinit]
    set init_text ""
    if {[file exists $init_path]} {
        set init_text [read_text $init_path]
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

# The one value that the log holds under a tag; anything else is an error.
proc benchkit::tagged {log tag} {
    if {![file isfile $log]} {
        error "no ngspice log $log"
    }
    set text [read_text $log]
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
    return $value
}
