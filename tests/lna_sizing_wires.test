# =============================================================================
# lna_sizing_wires.test    wire R of parasitics.out in the LNA sizing
# =============================================================================

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lna sizing.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

set base {
junction m1   100 x1      1.6380   5.8552
junction m1   100 s1      1.6380   5.8552
junction m2   100 d2      1.6380   5.8552
junction m2   100 x1      1.6380   5.8552
cground g1    2.0e-14
}
set wires {
wire r_gate   6.0
wire r_source 1.0
wire r_return 2.0
wire r_input  1.5
wire r_drain  2.5
wire r_x1     1.0
wire r_lead_g 0.5
wire r_lead_d 1.25
}

proc parasitics_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc load {text} {
    set ::sizing::parasitics [sizing::read_parasitics [parasitics_file p.out $text]]
}

test lna-sizing-wires-1 {wire lines are read by name} {
    load "$base$wires"
    dict get $sizing::parasitics wire r_gate
} 6.0

test lna-sizing-wires-2 {each spiral's wires are the sum of its paths} {
    load "$base$wires"
    list [sizing::wires ls] [sizing::wires lg] [sizing::wires ld]
} {3.0 8.0 3.75}

test lna-sizing-wires-3 {without wire lines the model's lead stands} {
    load $base
    set model [sizing::spiral_model lg {turns 4 diameter 225 width 10 spacing 2}]
    list [sizing::wires lg] [expr {[dict get $model r_lead] > 0.1}]
} {{} 1}

test lna-sizing-wires-4 {with wire lines the spiral's R is its own plus the wires} {
    load "$base$wires"
    set model [sizing::spiral_model lg {turns 4 diameter 225 width 10 spacing 2}]
    expr {abs([dict get $model r_total] - [dict get $model r_series] - 8.0) < 1e-9}
} 1

test lna-sizing-wires-5 {a file with some wires but not r_gate fails, naming it} {
    load "$base[string map {"wire r_gate   6.0" ""} $wires]"
    list [catch {sizing::wires lg} message] [string match "*no wire r_gate*" $message]
} {1 1}

test lna-sizing-wires-6 {a garbled wire value fails} {
    list [catch {load "${base}wire r_gate 6.0x"} message] [string match "*not a size or C*" $message]
} {1 1}

test lna-sizing-wires-7 {a wire line with a missing value fails} {
    list [catch {load "${base}wire r_gate"} message] [string match "*not*" $message]
} {1 1}

set sizing::parasitics {}
file delete -force $scratch
cleanupTests
