# =============================================================================
# spiral_netlist.test      spiral inductance insertion into netlists
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root netlist]
package require crescent_netlist

set cases [file join $root tests cases]

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc netlist {name} {
    set channel [open [case $name] r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spiral {name a b inductance {subckt ""}} {
    set record [dict create name $name a $a b $b inductance $inductance]
    if {$subckt ne ""} {
        dict set record subckt $subckt
    }
    return $record
}

set single_cell crescent_spiral_n2_d120_w6_s2
set chain_cell  crescent_spiral_n3_d150_w5_s2
set single  [spiral main A B 1.234e-09 $single_cell]
set chained [spiral main A B 1.234e-09 $chain_cell]
set gate    [spiral gate rfin_pad g1 2.5e-9]
set source  [spiral source s1 0 1e-9]

# -----------------------------------------------------------------------------
# Insertion
# -----------------------------------------------------------------------------

test spiral-netlist-insert-1 {a single device gets the inductor at its a end} {
    set text [netlist spiral_netlist_single.spice]
    set expected [string map [list \
        "R0 A B sky130_fd_pr__res_generic_m5 w=6 l=142.5\n" \
        "R0 A_lmain B sky130_fd_pr__res_generic_m5 w=6 l=142.5\nLmain A A_lmain 1.234e-09\n"] $text]
    expr {[crescent::spiral_insert $text [list $single]] eq $expected && $expected ne $text}
} 1

# The kit device is the tech file's met5 interconnect model, so a renamed
# model finds the renamed devices and no longer finds the kit's.
test spiral-netlist-device-1 {the spiral device name comes from the tech file} -setup {
    set saved $crescent::tech::interconnect_models
    dict set crescent::tech::interconnect_models m5 nokit_res_m5
} -body {
    set text [netlist spiral_netlist_single.spice]
    set renamed [string map {sky130_fd_pr__res_generic_m5 nokit_res_m5} $text]
    set inserted [crescent::spiral_insert $renamed [list $single]]
    set status [catch {crescent::spiral_insert $text [list $single]} message]
    list [regexp -line {^Lmain A A_lmain 1.234e-09$} $inserted] $status \
        [string match {*spiral main has no nokit_res_m5 chain from A to B*} $message]
} -cleanup {
    set crescent::tech::interconnect_models $saved
} -result {1 1 1}

test spiral-netlist-resistance-1 {a series resistance sits between the inductor and the device} {
    set text [netlist spiral_netlist_single.spice]
    set record [dict replace $single resistance 2.4]
    set expected [string map [list \
        "R0 A B sky130_fd_pr__res_generic_m5 w=6 l=142.5\n" \
        "R0 A_lmain B sky130_fd_pr__res_generic_m5 w=6 l=142.5\nLmain A A_mmain 1.234e-09\nRmain_rest A_mmain A_lmain 2.4\n"] $text]
    expr {[crescent::spiral_insert $text [list $record]] eq $expected}
} 1

test spiral-netlist-resistance-2 {a zero resistance adds no resistor} {
    set text [netlist spiral_netlist_single.spice]
    expr {[crescent::spiral_insert $text [list [dict replace $single resistance 0]]]
        eq [crescent::spiral_insert $text [list $single]]}
} 1

test spiral-netlist-resistance-3 {a negative resistance fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_single.spice] [list [dict replace $single resistance -1]]
} -returnCodes error -match glob -result {*resistance '-1' is not a finite number in ohm*}

test spiral-netlist-resistance-4 {a resistance with a unit suffix fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_single.spice] [list [dict replace $single resistance 2k]]
} -returnCodes error -match glob -result {*resistance '2k' is not a finite number*}

test spiral-netlist-capacitance-1 {shunt C needs a ground net} -body {
    crescent::spiral_insert [netlist spiral_netlist_single.spice] [list [dict replace $single c_a 1e-13]]
} -returnCodes error -match glob -result {*has shunt C but no ground net*}

test spiral-netlist-insert-2 {a chain of pieces gets one inductor at its a end} {
    set text [netlist spiral_netlist_chain.spice]
    set expected [string map [list \
        "R2 A m5_4120_9310r" "R2 A_lmain m5_4120_9310r" \
        "l=104.35\n" "l=104.35\nLmain A A_lmain 1.234e-09\n"] $text]
    expr {[crescent::spiral_insert $text [list $chained]] eq $expected && $expected ne $text}
} 1

test spiral-netlist-insert-3 {the chain is found from the b end too} {
    set text [netlist spiral_netlist_chain.spice]
    set result [crescent::spiral_insert $text [list [spiral main B A 1e-9 $chain_cell]]]
    regexp -all -inline -line {^(?:R4 |Lmain ).*$} $result
} {{R4 m5_n9310_n4120r B_lmain sky130_fd_pr__res_generic_m5 w=5 l=21.05} {Lmain B B_lmain 1e-9}}

test spiral-netlist-insert-4 {two spirals give the same text in both orders of the list} {
    set text [netlist spiral_netlist_two.spice]
    set forward  [crescent::spiral_insert $text [list $gate $source]]
    set backward [crescent::spiral_insert $text [list $source $gate]]
    set expected [string map [list \
        "R7 g1 rfin_pad sky130_fd_pr__res_generic_m5 W = 4 L = 210.5\n" \
        "R7 g1 rfin_pad_lgate sky130_fd_pr__res_generic_m5 W = 4 L = 210.5\nLgate rfin_pad rfin_pad_lgate 2.5e-9\n" \
        "R8 s1 m5_220_n40r sky130_fd_pr__res_generic_m5 w=4 l=61.2\n" \
        "R8 s1_lsource m5_220_n40r sky130_fd_pr__res_generic_m5 w=4 l=61.2\nLsource s1 s1_lsource 1e-9\n"] $text]
    list [expr {$forward eq $backward}] [expr {$forward eq $expected}]
} {1 1}

test spiral-netlist-insert-5 {net and subckt names match in any case} {
    set text [netlist spiral_netlist_single.spice]
    set result [crescent::spiral_insert $text [list [spiral main a b 1e-9 [string toupper $single_cell]]]]
    regexp -all -inline -line {^(?:R0 |Lmain ).*$} $result
} {{R0 A_lmain B sky130_fd_pr__res_generic_m5 w=6 l=142.5} {Lmain A A_lmain 1e-9}}

test spiral-netlist-insert-6 {a node on a continuation line is renamed in place} {
    set text [string map [list "R2 A m5_4120_9310r sky130_fd_pr__res_generic_m5 w=5 l=104.35\n" \
        "R2\n+  A   m5_4120_9310r  \$ winding start\n+ sky130_fd_pr__res_generic_m5 w=5 l=104.35\n"] \
        [netlist spiral_netlist_chain.spice]]
    set expected [string map [list "+  A   m5" "+  A_lmain   m5" \
        "l=104.35\n" "l=104.35\nLmain A A_lmain 1.234e-09\n"] $text]
    expr {[crescent::spiral_insert $text [list $chained]] eq $expected && $expected ne $text}
} 1

test spiral-netlist-insert-7 {CRLF line endings are kept} {
    set text [string map [list \n \r\n] [netlist spiral_netlist_single.spice]]
    set result [crescent::spiral_insert $text [list $single]]
    list [regexp {[^\r]\n} $result] [string match "*\r\nLmain A A_lmain 1.234e-09\r\nC0 A B*" $result]
} {0 1}

test spiral-netlist-insert-8 {the inserted node avoids every existing net name} {
    set text [netlist spiral_netlist_clash.spice]
    set result [crescent::spiral_insert $text [list [spiral main A B 1e-9 spiral_pair] \
        [spiral other P Q 2e-9 spiral_pair]]]
    regexp -all -inline -line {^(?:R0 |R1 |Lmain |Lother ).*$} $result
} [list {R0 A_lmain_2 B sky130_fd_pr__res_generic_m5 w=6 l=142.5} {Lmain A A_lmain_2 1e-9} \
    {R1 P_lother Q sky130_fd_pr__res_generic_m5 w=6 l=88.0} {Lother P P_lother 2e-9}]

test spiral-netlist-insert-9 {the file form writes what the text form returns} {
    set output [file join $scratch chain_out.spice]
    crescent::spiral_insert_file [case spiral_netlist_chain.spice] $output [list $chained]
    set channel [open $output r]
    fconfigure $channel -translation binary
    set written [read $channel]
    close $channel
    expr {$written eq [crescent::spiral_insert [netlist spiral_netlist_chain.spice] [list $chained]]}
} 1

# -----------------------------------------------------------------------------
# Chain faults
# -----------------------------------------------------------------------------

test spiral-netlist-chain-1 {a spiral with no chain between its nets fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_two.spice] \
        [list $gate $source [spiral load vdd d1 5e-9]]
} -returnCodes error -match glob -result {*spiral load has no sky130_fd_pr__res_generic_m5 chain from vdd to d1 in the top level*}

test spiral-netlist-chain-2 {a spiral missing from the list fails on its devices} -body {
    crescent::spiral_insert [netlist spiral_netlist_two.spice] [list $gate]
} -returnCodes error -match glob -result {*devices R8, R9 in the top level match no spiral*}

test spiral-netlist-chain-3 {an extra device beside a matched spiral fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_extra.spice] [list $single]
} -returnCodes error -match glob -result {*device R5 in subckt crescent_spiral_n2_d120_w6_s2 matches no spiral*}

test spiral-netlist-chain-4 {a chain that branches fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_branch.spice] \
        [list [spiral main A B 1e-9 crescent_spiral_n2_d100_w4_s2]]
} -returnCodes error -match glob -result {*spiral main *branches at net m5_3811_8800r into 3*}

test spiral-netlist-chain-5 {a chain that ends in a net other than b fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_chain.spice] [list [spiral main A Z 1e-9 $chain_cell]]
} -returnCodes error -match glob -result {*spiral main has no sky130_fd_pr__res_generic_m5 chain from A to Z*ends in net B*}

test spiral-netlist-chain-6 {two spirals claiming the same device fail} -body {
    crescent::spiral_insert [netlist spiral_netlist_chain.spice] \
        [list $chained [spiral back B A 1e-9 $chain_cell]]
} -returnCodes error -match glob -result {*spirals back and main both claim device R*}

test spiral-netlist-chain-7 {a low resistance to ground on a joint stops the chain} -body {
    set text [string map {"Rfloat1 m5_n9310_n4120r 0 1e15" "Rfloat1 m5_n9310_n4120r 0 2.5"} \
        [netlist spiral_netlist_chain.spice]]
    crescent::spiral_insert $text [list $chained]
} -returnCodes error -match glob -result {*chain from R2 ends in net m5_n9310_n4120r*}

test spiral-netlist-chain-8 {a leak of 1 Gohm written with a suffix is kept as a leak} {
    set text [string map {"Rfloat1 m5_n9310_n4120r 0 1e15" "Rfloat1 m5_n9310_n4120r 0 1g"} \
        [netlist spiral_netlist_chain.spice]]
    regexp -line {^Lmain A A_lmain} [crescent::spiral_insert $text [list $chained]]
} 1

test spiral-netlist-chain-9 {a joint that drives a gate stops the chain} -body {
    set text [string map {"Rsubstrate" "XM9 m5_3650_8290r 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nRsubstrate"} \
        [netlist spiral_netlist_chain.spice]]
    crescent::spiral_insert $text [list $chained]
} -returnCodes error -match glob -result {*ends in net m5_3650_8290r*}

test spiral-netlist-chain-10 {two parallel chains between the same nets fail} -body {
    set text [string map {"C0 A B" "R9 B A sky130_fd_pr__res_generic_m5 w=6 l=142.5\nC0 A B"} \
        [netlist spiral_netlist_single.spice]]
    crescent::spiral_insert $text [list $single]
} -returnCodes error -match glob -result {*spiral main has parallel sky130_fd_pr__res_generic_m5 chains*}

test spiral-netlist-chain-11 {a named subckt missing from the netlist fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_single.spice] [list [spiral main A B 1e-9 nokit_spiral]]
} -returnCodes error -match glob -result {*spiral main names subckt nokit_spiral, which the netlist does not define*}

test spiral-netlist-chain-12 {an inductor name already in the subckt fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_clash.spice] \
        [list [spiral main A B 1e-9 spiral_pair] [spiral pad P Q 1e-9 spiral_pair]]
} -returnCodes error -match glob -result {*spiral pad needs element Lpad, which already exists*}

# -----------------------------------------------------------------------------
# Garbled netlists
# -----------------------------------------------------------------------------

test spiral-netlist-garbled-1 {a met5 resistor line cut before a node fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_truncated.spice] [list $chained]
} -returnCodes error -match glob -result {*device R4 at line 7 * has too few fields*}

test spiral-netlist-garbled-2 {a met5 resistor line cut before its length fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_no_length.spice] [list $chained]
} -returnCodes error -match glob -result {*device R4 at line 7 * has no l*}

test spiral-netlist-garbled-3 {an unterminated subckt fails} -body {
    crescent::spiral_insert [netlist spiral_netlist_unterminated.spice] [list $chained]
} -returnCodes error -match glob -result {*subckt crescent_spiral_n3_d150_w5_s2 (line 2) has no .ends*}

test spiral-netlist-garbled-4 {a garbled width fails} -body {
    set text [string map {"w=6 l=142.5" "w=6..5 l=142.5"} [netlist spiral_netlist_single.spice]]
    crescent::spiral_insert $text [list $single]
} -returnCodes error -match glob -result {*device R0 at line 3 * has w = 6..5*}

test spiral-netlist-garbled-5 {a continuation with no line before it fails} -body {
    crescent::spiral_insert "+ w=4 l=10\n[netlist spiral_netlist_single.spice]" [list $single]
} -returnCodes error -match glob -result {*line 1 continues no line*}

test spiral-netlist-garbled-6 {an unterminated control block fails} -body {
    set text [string map {".endc\n" ""} [netlist spiral_netlist_two.spice]]
    crescent::spiral_insert $text [list $gate $source]
} -returnCodes error -match glob -result {*.control at line 18 has no .endc*}

test spiral-netlist-garbled-7 {a missing input file fails} -body {
    crescent::spiral_insert_file [case spiral_netlist_no_such.spice] [file join $scratch out.spice] [list $single]
} -returnCodes error -match glob -result {*spiral_netlist_no_such.spice is not a readable file*}

# -----------------------------------------------------------------------------
# Spiral records
# -----------------------------------------------------------------------------

set text [netlist spiral_netlist_single.spice]

test spiral-netlist-record-1 {a record without an inductance fails} -body {
    crescent::spiral_insert $text [list [dict remove $single inductance]]
} -returnCodes error -match glob -result {*spiral main has no key 'inductance'*}

test spiral-netlist-record-2 {a zero inductance fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductance 0]]
} -returnCodes error -match glob -result {*inductance 0 is not a positive finite value*}

test spiral-netlist-record-3 {a negative inductance fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductance -1e-9]]
} -returnCodes error -match glob -result {*inductance -1e-9 is not a positive finite value*}

test spiral-netlist-record-4 {an inductance that is not a number fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductance 1.2x-9]]
} -returnCodes error -match glob -result {*inductance '1.2x-9' is not a number in henry*}

test spiral-netlist-record-5 {an inductance with a SPICE suffix fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductance 1.2n]]
} -returnCodes error -match glob -result {*inductance '1.2n' is not a number in henry*}

test spiral-netlist-record-6 {an infinite inductance fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductance 1e999]]
} -returnCodes error -match glob -result {*inductance 1e999 is not a positive finite value*}

test spiral-netlist-record-7 {a equal to b fails} -body {
    crescent::spiral_insert $text [list [dict replace $single b a]]
} -returnCodes error -match glob -result {*spiral main has both terminals on net A*}

test spiral-netlist-record-8 {a name that is not a word fails} -body {
    crescent::spiral_insert $text [list [dict replace $single name l-g]]
} -returnCodes error -match glob -result {*spiral name 'l-g' is not a word*}

test spiral-netlist-record-9 {an unknown key fails} -body {
    crescent::spiral_insert $text [list [dict replace $single inductace 1e-9]]
} -returnCodes error -match glob -result {*spiral main has an unknown key 'inductace'*}

test spiral-netlist-record-10 {a name used twice fails} -body {
    crescent::spiral_insert $text [list $single [dict replace $single a B b A]]
} -returnCodes error -match glob -result {*spiral name main is used twice*}

test spiral-netlist-record-11 {a record that is not a dictionary fails} -body {
    crescent::spiral_insert $text [list {name main a A b}]
} -returnCodes error -match glob -result {*spiral record 1 is not a dictionary*}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# One kit met5 resistor with the inductor inserted, driven by 1 V AC. The
# impedance is v(in) / -i(vin), and its imaginary part must equal omega L.
proc simulate_bench {inductance frequency} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit library $library"
    }
    set directory [file join $::scratch bench]
    file mkdir $directory
    set netlist [file join $directory spiral.spice]
    crescent::spiral_insert_file [case spiral_netlist_bench.spice] $netlist \
        [list [spiral bench A B $inductance spiral_bench]]

    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set deck [file join $directory bench.sp]
    set channel [open $deck w]
    puts $channel "* spiral inductance insertion testbench"
    puts $channel ".lib \"$library\" tt"
    puts $channel ".include \"$netlist\""
    puts $channel "xdut in 0 spiral_bench"
    puts $channel "vin in 0 dc 0 ac 1"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 $frequency $frequency"
    puts $channel "let z = v(in) / (-i(vin))"
    puts $channel "let z_real = real(z)"
    puts $channel "let z_imag = imag(z)"
    puts $channel "echo \"spiral_z_real \$&z_real\""
    puts $channel "echo \"spiral_z_imag \$&z_imag\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set log [file join $directory bench.log]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [string trim $output]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set result {}
    foreach tag {spiral_z_real spiral_z_imag} {
        set values [regexp -all -inline -line "^$tag\\s+(\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "expected one $tag line in the ngspice log, found [expr {[llength $values] / 2}]"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$tag is not a finite number ($value)"
        }
        lappend result $value
    }
    return $result
}

test spiral-netlist-sim-1 {the inserted inductor reads back as omega L in ngspice} -body {
    set inductance 1.234e-09
    set frequency  2.44e9
    lassign [simulate_bench $inductance $frequency] z_real z_imag
    set expected [expr {2 * acos(-1) * $frequency * $inductance}]
    list [expr {abs($z_imag / $expected - 1) < 0.01}] [expr {$z_real > 0 && $z_real < 10}]
} -result {1 1}

file delete -force $scratch
cleanupTests
