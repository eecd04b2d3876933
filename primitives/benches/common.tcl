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

# -----------------------------------------------------------------------------
# Decks kept as files
# -----------------------------------------------------------------------------

# Writes a deck from a template in which every @NAME@ is given in values.
# A placeholder left unfilled or a value that the template does not use is
# an error, so a template and its bench cannot drift apart unseen.
proc benchkit::fill_deck {template path values} {
    set text [read_text $template]
    set used [lsort -unique [regexp -all -inline {@[A-Z_]+@} $text]]
    set given [lsort [lmap name [dict keys $values] {string cat @ $name @}]]
    if {$used ne $given} {
        error "$template holds the placeholders '$used', the bench fills '$given'"
    }
    set mapping {}
    dict for {name value} $values {
        lappend mapping @$name@ $value
    }
    set channel [open $path w]
    puts -nonewline $channel [string map $mapping $text]
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Operating point guard
# -----------------------------------------------------------------------------

# One operating point from an ngspice ASCII rawfile (set filetype=ascii,
# write after op), as a dict of voltages and one of currents, each keyed by
# the name inside v() or i().
proc benchkit::read_op {path} {
    if {![file isfile $path]} {
        error "no operating point file $path"
    }
    set lines [split [read_text $path] \n]
    set count ""
    set points ""
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\S+)\s*$} $line -> count]} { continue }
        if {[regexp {^No\. Points:\s*(\S+)\s*$} $line -> points]} { continue }
        if {[string trim $line] eq "Variables:"} { break }
    }
    if {![string is integer -strict $count] || $count < 1 || $points ne "1"} {
        error "$path is not the rawfile of one operating point (variables '$count', points '$points')"
    }

    set names {}
    for {set number 0} {$number < $count} {incr number} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[llength $words] != 3 || [lindex $words 0] ne $number
                || ![regexp {^([vi])\((.+)\)$} [lindex $words 1] -> kind name]
                || [lindex $words 2] ni {voltage current}
                || ($kind eq "v") != ([lindex $words 2] eq "voltage")} {
            error "$path variable $number is not 'index v(node) voltage' or 'index i(branch) current': [string trim [lindex $lines $index-1]]"
        }
        lappend names $kind $name
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path has no values after its $count variables"
    }

    set values [regexp -all -inline {\S+} [join [lrange $lines $index+1 end] " "]]
    if {[llength $values] != $count + 1 || [lindex $values 0] ne "0"} {
        error "$path holds [expr {[llength $values] - 1}] values for $count variables"
    }
    set result [dict create v {} i {}]
    foreach {kind name} $names value [lrange $values 1 end] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$path gives $kind\($name\) the value '$value', which is not a finite number"
        }
        if {[dict exists $result $kind $name]} {
            error "$path names $kind\($name\) twice"
        }
        dict set result $kind $name $value
    }
    return $result
}

# What an operating point breaks, as a list of messages, empty when it holds.
# bounds is a dict:
#     supply       the source that feeds the circuit; it draws -i(supply)
#     current_max  the highest current (A) that the circuit can draw
#     low high     the rails (V)
#     margin       how far a node may lie outside the rails (V)
# The current must lie above zero and below current_max. Of the nodes
# outside the rails widened by margin, the one furthest out is named with
# the count of the others.
proc benchkit::op_faults {op bounds} {
    foreach key {supply current_max low high margin} {
        if {![dict exists $bounds $key]} {
            error "the operating point bounds give no $key"
        }
    }
    set supply [string tolower [dict get $bounds supply]]
    if {![dict exists $op i $supply]} {
        error "the operating point holds no current of $supply"
    }
    set faults {}

    set current [expr {-[dict get $op i $supply]}]
    set current_max [dict get $bounds current_max]
    if {!($current > 0)} {
        lappend faults [format "the supply current is %.4g mA, not above zero" [expr {$current * 1e3}]]
    } elseif {$current >= $current_max} {
        lappend faults [format "the supply current is %.4g mA, not below %.4g mA" \
            [expr {$current * 1e3}] [expr {$current_max * 1e3}]]
    }

    set floor   [expr {[dict get $bounds low] - [dict get $bounds margin]}]
    set ceiling [expr {[dict get $bounds high] + [dict get $bounds margin]}]
    set worst {}
    set outside 0
    dict for {node voltage} [dict get $op v] {
        set excess [expr {max($floor - $voltage, $voltage - $ceiling)}]
        if {$excess <= 0} { continue }
        incr outside
        if {$worst eq "" || $excess > [lindex $worst 2]} {
            set worst [list $node $voltage $excess]
        }
    }
    if {$outside} {
        lassign $worst node voltage
        set side [expr {$voltage < $floor
            ? [format "below %.3g V" $floor] : [format "above %.3g V" $ceiling]}]
        set message [format "node %s is at %.4g V, %s" $node $voltage $side]
        if {$outside > 1} {
            append message " ([expr {$outside - 1}] more nodes outside)"
        }
        lappend faults $message
    }
    return $faults
}

# Runs a deck made from a template, with RAMP = 0 and, when the op of that
# run breaks a bound, once more with RAMP = 1, in which the deck must find
# its op by a supply ramp. ngspice can converge on a state that no circuit
# reaches (a mismatch sample of the LNA at ss and -40 degC drew -67 mA),
# and a failed first run that left such an op behind is run again too.
# The outcome goes to NAME_start.log and the first ngspice log is kept as
# NAME_plain.log. The files named in outputs are deleted before each run, so
# that no result of the first run can stand in for the second. Returns the
# RAMP of the run whose results stand.
proc benchkit::run_powered {directory template deck log op_file outputs values bounds} {
    set base [file rootname $log]
    set note [string cat $base _start.log]
    set plain [string cat $base _plain.log]
    set op_path [file join $directory $op_file]
    file delete $note $plain

    set lines {}
    foreach ramp {0 1} {
        dict set values RAMP $ramp
        fill_deck $template $deck $values
        file delete $log $op_path {*}[lmap name $outputs {file join $directory $name}]
        set status [catch {ngspice $directory $deck $log} message options]
        if {$status && ($ramp || ![file isfile $op_path])} {
            return -options $options $message
        }
        set faults [op_faults [read_op $op_path] $bounds]
        set how [expr {$ramp ? "op after a supply ramp" : "op"}]
        if {![llength $faults]} {
            if {$status} {
                return -options $options $message
            }

            # An error line from gmin stepping (a model's term out of range
            # at a wild Newton step) voids the run even where the op then
            # converged, and a ramp starts close enough to avoid it.
            set printed [error_lines $log]
            if {![llength $printed]} {
                lappend lines "$how: every bound held"
                write_lines $note $lines
                return $ramp
            }
            lappend lines "$how: every bound held, but ngspice printed '[lindex $printed 0]'"
            write_lines $note $lines
            if {$ramp} {
                error "ngspice printed '[lindex $printed 0]' after a supply ramp too"
            }
        } else {
            lappend lines "$how: [join $faults {; }]"
            write_lines $note $lines
        }
        if {!$ramp && [file isfile $log]} {
            file rename -force $log $plain
        }
    }
    error "the operating point breaks its bounds after a supply ramp too: [join $faults {; }]"
}

# The error lines of an ngspice log, trimmed.
proc benchkit::error_lines {log} {
    if {![file isfile $log]} {
        return {}
    }
    set result {}
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend result [string trim $line]
        }
    }
    return $result
}

# Every analysis of the log must have run at the temperature signoff asked
# for: the benches take the circuit's noise and delays there.
proc benchkit::check_temperature {log temp} {
    set text [benchkit::read_text $log]
    set values [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text]
    if {![llength $values]} {
        error "no analysis temperature in $log"
    }
    foreach {- value} $values {
        if {![string is double -strict $value] || abs($value - $temp) > 1e-6} {
            error "ngspice ran at $value degC, signoff asked for $temp degC"
        }
    }
}

# Runs a bench's main procedure as signoff expects: figures on stdout only,
# the reason for a failure on stderr and a non-zero exit.
proc benchkit::run {script main arguments} {
    if {[catch {$main $arguments} figures]} {
        puts stderr "$script: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}

proc benchkit::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
