# =============================================================================
# lna_parasitics.test      RF node C read from an extracted netlist
# =============================================================================

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools lna_parasitics.tcl]
set good [file join $here cases lna_parasitics_good.spice]
set spirals [file join $here cases lna_parasitics_spirals.txt]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the tool on a netlist; returns its output's values as a dict, or the
# error text prefixed with "error:".
proc run {netlist {list ""}} {
    global tool scratch spirals
    if {$list eq ""} { set list $spirals }
    set output [file join $scratch parasitics.out]
    file delete $output
    if {[catch {exec tclsh $tool $netlist $list $output 2>@1} message]} {
        return "error: $message"
    }
    set values {}
    foreach line [split [read_text $output] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            cpair     { dict set values "[lindex $words 1]-[lindex $words 2]" [lindex $words 3] }
            cground   { dict set values [lindex $words 1] [lindex $words 2] }
            junction  { dict set values "[lindex $words 1] [lindex $words 3]" [lrange $words 2 end] }
        }
    }
    return $values
}

# A variant of the good netlist with one substitution.
proc variant {name from to} {
    global good scratch
    set text [read_text $good]
    if {[string first $from $text] < 0} { error "no '$from' in $good" }
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc near {a b} { expr {abs($a - $b) <= 1e-6 * abs($b)} }

set values [run $good]

# -----------------------------------------------------------------------------
# Values of the small netlist
# -----------------------------------------------------------------------------

test lna-parasitics-1 {C between two RF nodes} {
    list [near [dict get $values g1-s1] 10e-15] [near [dict get $values x1-d2] 10e-15] \
        [near [dict get $values rfin-n_in] 4e-15]
} {1 1 1}

# The floating body's star (30 fF to g1, 60 fF to vss) becomes 20 fF from
# g1 to vss, beside the 20 fF drawn there.
test lna-parasitics-2 {a floating rm5 body is eliminated into the mesh} {
    near [dict get $values g1] 40e-15
} 1

test lna-parasitics-3 {a winding joint counts as the spiral's second net} {
    near [dict get $values n_in] 5e-15
} 1

test lna-parasitics-4 {junctions of M1 and M2 by node, each the mean over the fingers} {
    list [dict get $values "m1 x1"] [dict get $values "m1 s1"] [dict get $values "m2 d2"] [dict get $values "m2 x1"]
} {{2 x1 1.5000 6.0000} {2 s1 2.5000 8.0000} {1 d2 1.0000 4.0000} {1 x1 3.0000 10.0000}}

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

test lna-parasitics-5 {a garbled capacitor value fails} {
    string match "error:*capacitor C1 'abc' is not a number*" [run [variant garbled "C1 g1 vss 20f" "C1 g1 vss abc"]]
} 1

test lna-parasitics-6 {a negative capacitor fails} {
    string match "error:*C6 is negative*" [run [variant negative "C6 s1 vss 2.5e-15" "C6 s1 vss -2.5e-15"]]
} 1

test lna-parasitics-7 {a netlist without M2 fails} {
    string match "error:*no M2 finger*" [run [variant no_m2 "X2 d2 vcas x1" "X2 d2 vb1 x1"]]
} 1

test lna-parasitics-8 {a missing RF net fails} {
    string match "error:*net n_in is not in*" [run [variant no_n_in "rfin n_in" "rfin n_out"]]
} 1

test lna-parasitics-9 {a spiral with no chain between its nets fails} {
    set list [file join $scratch wrong.txt]
    set channel [open $list w]
    puts $channel "spiral lg g1 d2 5e-9"
    close $channel
    string match "error:*no res_generic_m5 chain from g1 to d2*" [run $good $list]
} 1

test lna-parasitics-10 {a missing netlist fails} {
    string match "error:*no netlist*" [run [file join $scratch none.spice]]
} 1

test lna-parasitics-11 {a missing spiral list fails} {
    string match "error:*no spiral list*" [run $good [file join $scratch none.txt]]
} 1

file delete -force $scratch
cleanupTests
