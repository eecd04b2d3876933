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

set pex [file join $here cases lna_parasitics_pex.spice]
set pex_spirals [file join $here cases lna_parasitics_pex_spirals.txt]

# Runs the tool on a netlist; returns its output's values as a dict, or the
# error text prefixed with "error:".
proc run {netlist {list ""} {options {}}} {
    global tool scratch spirals
    if {$list eq ""} { set list $spirals }
    set output [file join $scratch parasitics.out]
    file delete $output
    if {[catch {exec tclsh $tool {*}$options $netlist $list $output 2>@1} message]} {
        return "error: $message"
    }
    set values {}
    foreach line [split [read_text $output] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            cpair     { dict set values "[lindex $words 1]-[lindex $words 2]" [lindex $words 3] }
            cground   { dict set values [lindex $words 1] [lindex $words 2] }
            junction  { dict set values "[lindex $words 1] [lindex $words 3]" [lrange $words 2 end] }
            wire      { dict set values [lindex $words 1] [lindex $words 2] }
        }
    }
    return $values
}

# A variant of the good netlist (or another) with one substitution.
proc variant {name from to {source ""}} {
    global good scratch
    if {$source eq ""} { set source $good }
    set text [read_text $source]
    if {[string first $from $text] < 0} { error "no '$from' in $source" }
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

# -----------------------------------------------------------------------------
# Own R and C netlist (--pex)
# -----------------------------------------------------------------------------
# Hand sums of the case's wires: r_gate 1 + 2 || 2 = 2, r_source 1 || 1 +
# 0.25 + 0.1 = 0.85, r_return 0.75 + 0.5 = 1.25, r_input 1 + 0.5 = 1.5,
# r_drain 0.3 + 0.4 = 0.7, r_x1 1 || 1 + 0.5 = 1, r_lead_g 0.5 and
# r_lead_d 0.6 + 0.4 = 1. The dangling branches (labels, bodies) carry no
# current.

proc run_pex {netlist {list ""}} {
    global pex_spirals
    if {$list eq ""} { set list $pex_spirals }
    return [run $netlist $list --pex]
}

set pex_values [run_pex $pex]

test lna-parasitics-pex-1 {wire R of each RF path equals the hand sum} {
    set result {}
    foreach {name value} {r_gate 2 r_source 0.85 r_return 1.25 r_input 1.5 r_drain 0.7 r_x1 1 \
            r_lead_g 0.5 r_lead_d 1} {
        lappend result [near [dict get $pex_values $name] $value]
    }
    set result
} {1 1 1 1 1 1 1 1}

test lna-parasitics-pex-2 {the gate's two parallel branches are not taken as one or as a series} {
    set r [dict get $pex_values r_gate]
    list [expr {abs($r - 2.0) < 0.01}] [expr {abs($r - 3.0) > 0.5}] [expr {abs($r - 5.0) > 0.5}]
} {1 1 1}

test lna-parasitics-pex-3 {C of nodes on one net add up on the net, the spiral model's C included} {
    list [near [dict get $pex_values g1] 4e-14] [near [dict get $pex_values g1-s1] 1e-14] \
        [near [dict get $pex_values n_in-g1] 3e-15] [near [dict get $pex_values d2] 2e-14] \
        [near [dict get $pex_values s1] 7.5e-15]
} {1 1 1 1 1}

test lna-parasitics-pex-4 {junctions are read through the renamed nodes} {
    list [dict get $pex_values "m1 s1"] [dict get $pex_values "m2 d2"]
} {{2 s1 2.5000 8.0000} {1 d2 1.0000 4.0000}}

test lna-parasitics-pex-5 {a netlist without wire resistors fails with --pex} {
    string match "error:*no wire resistor*" [run_pex $good $spirals]
} 1

test lna-parasitics-pex-6 {a garbled wire resistor fails} {
    string match "error:*resistor Rp5*not a number*" [run_pex [variant garbled "Rp5 s1.t1 s1.n1 1" "Rp5 s1.t1 s1.n1 1x?" $pex]]
} 1

test lna-parasitics-pex-7 {a negative wire resistor fails} {
    string match "error:*resistor Rp5 is negative*" [run_pex [variant negative "Rp5 s1.t1 s1.n1 1" "Rp5 s1.t1 s1.n1 -1" $pex]]
} 1

test lna-parasitics-pex-8 {Ls's far end not joined to the vss port fails} {
    string match "error:*r_return: node ls.B is not on net vss*" [run_pex [variant open "Rp10 vss.n1 vss 0.5" "Rp10 vss.n1 vss.n2 0.5" $pex]]
} 1

test lna-parasitics-pex-9 {two labels joined by a wire fail} {
    string match "error:*two labels on one net*" [run_pex [variant labels "Rp26 vdd vdd.n1 0.3" "Rp26 vdd vss 0.3" $pex]]
} 1

test lna-parasitics-pex-10 {a spiral node on no wire fails} {
    set list [file join $scratch pex_wrong.txt]
    set channel [open $list w]
    puts $channel "spiral lg lg.A lg.C 4e-9"
    close $channel
    string match "error:*spiral lg: node lg.C*on no wire*" [run_pex $pex $list]
} 1

test lna-parasitics-pex-11 {no MiM plate on n_in fails} {
    string match "error:*no terminal of mim on n_in*" [run_pex [variant nocin "X3 rfin.t1 n_in.t1" "X3 rfin.t1 rfin.t2" $pex]]
} 1

test lna-parasitics-pex-12 {an unknown option is not taken as the netlist} {
    string match "error:*usage*" [run $pex $pex_spirals --rc]
} 1

file delete -force $scratch
cleanupTests
