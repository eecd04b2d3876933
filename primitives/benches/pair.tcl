# =============================================================================
# pair.tcl                 diff_pair drain capacitance testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require crescent
source [file join $root primitives benches common.tcl]

namespace eval pairbench {
    variable template [file join $::root primitives benches pair.spice]
    variable ports    {DA DB GA GB S B}
    variable largest  1e-12
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc pairbench::write_deck {template path header netlist cell} {
    set text [benchkit::read_text $template]
    foreach token {@HEADER@ @NETLIST@ @CELL@} {
        if {[string first $token $text] < 0} {
            error "$template holds no $token"
        }
    }
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @CELL@ $cell] $text]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "$template holds $token, which pair.tcl does not fill in"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Drain capacitances in F and the tail node voltage of each copy, from an
# ngspice log. A capacitance must be positive and under a picofarad, and
# each tail node must sit between the drains and the supply, because a pair
# that is off or a tail source pushed past the supply measures nothing of
# the preamp.
proc pairbench::read_result {log} {
    variable largest
    set result [dict create]
    foreach key {c_da c_db} {
        set value [benchkit::tagged $log pair_$key]
        if {$value <= 0 || $value >= $largest} {
            error "'pair_$key' in $log is not a plausible drain capacitance ($value F)"
        }
        dict set result $key $value
    }
    set supply [benchkit::tagged $log pair_vdd]
    set drain  [benchkit::tagged $log pair_vdrain]
    foreach copy {a b} {
        set source [benchkit::tagged $log pair_vs_$copy]
        if {$source <= $drain || $source >= $supply} {
            error "tail node of copy $copy at $source V in $log lies outside the drains at $drain V and the supply at $supply V"
        }
        dict set result vs_$copy $source
    }
    return $result
}

# DA against DB in percent
proc pairbench::imbalance {c_da c_db} {
    return [expr {100.0 * ($c_da - $c_db) / $c_db}]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc pairbench::main {arguments} {
    variable template
    variable ports
    if {[llength $arguments] != 1} {
        error "usage: tclsh pair.tcl CELL"
    }
    set cell [lindex $arguments 0]

    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    file mkdir $directory
    set found [benchkit::ports $netlist $cell]
    if {$found ne $ports} {
        error "$cell has ports '$found' in $netlist, expected $ports"
    }

    set deck [file join $directory pair.sp]
    set log  [file join $directory pair.log]
    file delete $log
    write_deck $template $deck [file normalize $header] [file normalize $netlist] $cell
    benchkit::ngspice $directory $deck $log
    set result [read_result $log]
    set c_da [dict get $result c_da]
    set c_db [dict get $result c_db]

    puts [format "imbalance_pct = %.4f" [imbalance $c_da $c_db]]
    puts [format "c_da_ff = %.4f" [expr {$c_da * 1e15}]]
    puts [format "c_db_ff = %.4f" [expr {$c_db * 1e15}]]
    puts [format "vs_v = %.4f" [dict get $result vs_a]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pairbench::main $::argv} message]} {
        puts stderr "pair.tcl: $message"
        exit 1
    }
    exit 0
}
