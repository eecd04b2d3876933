# =============================================================================
# pex.test                 own R and C extraction (tools/pex.tcl)
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pex.tcl]

set cases [file join $root tests cases]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs tools/pex.tcl on a test cell; returns {status message}.
proc run_pex {cell spirals args} {
    set out [file join $::scratch out $cell.spice]
    set status [catch {
        exec [info nameofexecutable] [file join $::root tools pex.tcl] \
            --gds [file join $::scratch $cell.gds] --cell $cell \
            --spirals $spirals --out $out {*}$args 2>@1
    } output]
    return [list $status $output]
}

proc output {cell {extension spice}} {
    return [read_text [file join $::scratch out $cell.$extension]]
}

proc work_file {cell name} {
    return [read_text [file join $::scratch out $cell.work ext $name]]
}

# Expected spirals written to the scratch folder.
proc spirals_file {name lines} {
    set path [file join $::scratch $name]
    write_text $path "[join $lines \n]\n"
    return $path
}

# Resistance between two nodes through the netlist's plain resistors,
# by nodal analysis with 1 A into first and second grounded.
proc resistance {text first second} {
    set netlist [crescent::pex_read_spice $text test]
    set nodes [list $first]
    set conductances {}
    foreach element [crescent::pex_elements $netlist R] {
        lassign [dict get $element nodes] a b
        foreach node [list $a $b] {
            if {$node ni $nodes && $node ne $second} { lappend nodes $node }
        }
        lappend conductances [list $a $b [expr {1.0 / [dict get $element value]}]]
    }
    set size [llength $nodes]
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat [expr {$size + 1}] 0.0]
        if {$i == 0} { lset row $size 1.0 }
        lappend matrix $row
    }
    foreach entry $conductances {
        lassign $entry a b g
        set i [lsearch -exact $nodes $a]
        set j [lsearch -exact $nodes $b]
        foreach {p q} [list $i $j $j $i] {
            if {$p < 0} { continue }
            lset matrix $p $p [expr {[lindex $matrix $p $p] + $g}]
            if {$q >= 0} { lset matrix $p $q [expr {[lindex $matrix $p $q] - $g}] }
        }
    }
    # Gauss-Jordan
    for {set k 0} {$k < $size} {incr k} {
        set pivot [lindex $matrix $k $k]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} { continue }
            set factor [expr {[lindex $matrix $i $k] / $pivot}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    return [expr {[lindex $matrix 0 $size] / [lindex $matrix 0 0]}]
}

# Sum of the capacitors named with prefix on a node.
proc named_capacitance {text node prefix} {
    set sum 0.0
    foreach element [crescent::pex_elements [crescent::pex_read_spice $text test] C] {
        if {[string match $prefix* [dict get $element name]] && $node in [dict get $element nodes]} {
            set sum [expr {$sum + [dict get $element value]}]
        }
    }
    return $sum
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# -----------------------------------------------------------------------------
# Test layouts, drawn once with the library
# -----------------------------------------------------------------------------

set ::env(PEX_CELLS_OUT) $scratch
set drawn [catch {
    exec magic -dnull -noconsole -rcfile $rcfile [file join $cases pex_cells.tcl] < /dev/null 2>@1
} drawing]
unset ::env(PEX_CELLS_OUT)

test pex-cells-1 {the test layouts are drawn} {
    list $drawn [lindex [split [string trim $drawing] \n] end]
} {0 {pex_cells: done}}

set none    [file join $cases pex_no_spirals.txt]
set spirals [file join $cases pex_spirals.txt]

# -----------------------------------------------------------------------------
# Capacitance against the plain extraction
# -----------------------------------------------------------------------------

test pex-wires-1 {coupled met3 wires: every net's C within 1 % of the plain extraction} {
    lassign [run_pex pex_wires $none] status message
    set check [crescent::pex_capacitance_check [work_file pex_wires plain.spice] [output pex_wires]]
    list $status [dict get $check pass] [lsort [lmap row [dict get $check rows] {lindex $row 0}]]
} {0 1 {VSUBS a c}}

# The coupling stays a capacitor between the two nets, of the plain value.
test pex-wires-2 {the coupling between the wires stays one coupling capacitor} {
    set plain [crescent::pex_read_spice [work_file pex_wires plain.spice] plain]
    foreach element [crescent::pex_elements $plain C] {
        if {[lsort [dict get $element nodes]] eq {a c}} { set coupling [dict get $element value] }
    }
    set found {}
    foreach element [crescent::pex_elements [crescent::pex_read_spice [output pex_wires] out] C] {
        set nodes [lmap node [dict get $element nodes] {regsub {_end$} $node ""}]
        if {[lsort $nodes] eq {a c}} { lappend found [dict get $element value] }
    }
    list [llength $found] [close_to [lindex $found 0] $coupling 1e-5] [expr {$coupling > 5e-15}]
} {1 1 1}

test pex-mim-1 {MiM array of 4 by 5 units: every net's C within 1 % of the plain extraction} {
    lassign [run_pex pex_mim $none] status message
    set check [crescent::pex_capacitance_check [work_file pex_mim plain.spice] [output pex_mim]]
    list $status [dict get $check pass] [llength [regexp -all -inline -line {^X\d+ } [output pex_mim]]]
} {0 1 20}

# Magic's own netlist with the network adds each coupling C to the
# substrate once more, so the check must fail it.
test pex-doubled-1 {Magic's extresist netlist of the wires fails the check} {
    set check [crescent::pex_capacitance_check [work_file pex_wires plain.spice] [work_file pex_wires rc.spice]]
    list [dict get $check pass] [expr {[lindex [dict get $check worst] 1] > 0.5}]
} {0 1}

test pex-doubled-2 {Magic's extresist netlist of the MiM array fails the check} {
    set check [crescent::pex_capacitance_check [work_file pex_mim plain.spice] [work_file pex_mim rc.spice]]
    dict get $check pass
} 0

test pex-doubled-3 {the own netlist with its coupling written twice fails the check} {
    set text [output pex_wires]
    set doubled ""
    foreach line [split $text \n] {
        append doubled $line \n
        set words [regexp -all -inline {\S+} $line]
        set nets [lsort [lmap node [lrange $words 1 2] {regsub {_end$} $node ""}]]
        if {[string match Cp* [lindex $words 0]] && $nets eq {a c}} {
            append doubled "[lindex $words 0]x [join [lrange $words 1 end]]\n"
        }
    }
    set check [crescent::pex_capacitance_check [work_file pex_wires plain.spice] $doubled]
    list [expr {[string length $doubled] > [string length $text] + 1}] [dict get $check pass]
} {1 0}

# -----------------------------------------------------------------------------
# The check itself, on small cases
# -----------------------------------------------------------------------------
# Plain: a to c 10 fF, a to the substrate 20 fF, c to the substrate 30 fF,
# so a holds 30 fF and c 40 fF.

set check_plain {.subckt t a c
C0 a c 10f
C1 a VSUBS 20f
C2 c VSUBS 30f
.ends
}

# The plain case spread over two nodes of each net, with a's substrate C
# scaled by factor_a and c's by factor_c.
proc check_case {factor_a factor_c} {
    set a1 [expr {10e-15 * $factor_a}]
    set a2 [expr {20e-15 * $factor_a - $a1}]
    set c1 [expr {15e-15 * $factor_c}]
    set c2 [expr {30e-15 * $factor_c - $c1}]
    return ".subckt t a c
R1 a a.n1 0.5
R2 c c.n1 1.5
C0 a.n1 c 10f
C1 a VSUBS $a1
C2 a.n1 VSUBS $a2
C3 c VSUBS $c1
C4 c.n1 VSUBS $c2
.ends
"
}

test pex-check-1 {a spread that keeps every total passes} {
    dict get [crescent::pex_capacitance_check $check_plain [check_case 1.0 1.0]] pass
} 1

# 20 fF of a's 30 fF scaled: 1.0151 is 1.01 % over on a, 1.0148 0.99 %.
test pex-check-2 {a net just past 1 % over fails, just inside passes} {
    list [dict get [crescent::pex_capacitance_check $check_plain [check_case 1.0151 1.0]] pass] \
         [dict get [crescent::pex_capacitance_check $check_plain [check_case 1.0148 1.0]] pass]
} {0 1}

test pex-check-3 {a net just past 1 % under fails, just inside passes} {
    list [dict get [crescent::pex_capacitance_check $check_plain [check_case 1.0 0.98653]] pass] \
         [dict get [crescent::pex_capacitance_check $check_plain [check_case 1.0 0.98680]] pass]
} {0 1}

test pex-check-4 {the worst net is found in either order} {
    set first  [crescent::pex_capacitance_check $check_plain [check_case 1.006 0.99]]
    set second [crescent::pex_capacitance_check $check_plain [check_case 1.015 0.995]]
    list [lindex [dict get $first worst] 0] [lindex [dict get $second worst] 0]
} {c a}

test pex-check-5 {coupling written as substrate C on both nets fails} {
    set text [string map {"C0 a.n1 c 10f" "C0 a.n1 VSUBS 10f\nC5 c VSUBS 10f"} [check_case 1.0 1.0]]
    dict get [crescent::pex_capacitance_check $check_plain $text] pass
} 0

test pex-check-6 {a netlist cut before .ends fails} -body {
    crescent::pex_capacitance_check $check_plain [string map {.ends ""} [check_case 1.0 1.0]]
} -returnCodes error -match glob -result {*cut short*}

test pex-check-7 {a garbled capacitor line fails} -body {
    crescent::pex_capacitance_check $check_plain [string map {"C0 a.n1 c 10f" "C0 a.n1 c ten"} [check_case 1.0 1.0]]
} -returnCodes error -match glob -result {*not a number*}

test pex-check-8 {two nets joined by a resistor fail} -body {
    crescent::pex_capacitance_check $check_plain "[string map {.ends "R9 a.n1 c.n1 1\n.ends"} [check_case 1.0 1.0]]"
} -returnCodes error -match glob -result {*joins nets*}

test pex-check-9 {a net missing from the netlist fails} {
    set text ".subckt t a c\nC1 a VSUBS 20f\nC0 a c 10f\n.ends\n"
    set check [crescent::pex_capacitance_check $check_plain $text]
    list [dict get $check pass] [lindex [dict get $check worst] 0]
} {0 c}

test pex-check-10 {capacitors on a node of no net fail} -body {
    crescent::pex_capacitance_check $check_plain "[string map {.ends "C9 x VSUBS 1f\n.ends"} [check_case 1.0 1.0]]"
} -returnCodes error -match glob -result {*node x, which is on no net*}

# -----------------------------------------------------------------------------
# Resistance
# -----------------------------------------------------------------------------
# Hand calculation: met3 is 0.047 ohm/sq (the kit's res_generic_m3 and the
# Magic tech file), and the two 1 um labels at the ends of the 100 by 5 um
# wire lie 99 um apart, 19.8 squares: 0.9306 ohm.

test pex-r-1 {a met3 wire's R matches the hand calculation within 5 %} {
    lassign [run_pex pex_wire $none] status message
    set r [resistance [output pex_wire] a z]
    list $status [close_to $r 0.9306 0.05] [expr {$r > 0.9306 / 2 * 1.05 && $r < 0.9306 * 2 / 1.05}]
} {0 1 1}

test pex-r-2 {the R of a wire of half the width would be told apart} {
    set r [resistance [output pex_wire] a z]
    close_to [expr {2 * $r}] 0.9306 0.05
} 0

# -----------------------------------------------------------------------------
# Spirals
# -----------------------------------------------------------------------------

test pex-spiral-1 {a spiral of the list is added as one met5 resistor at the measured size} {
    lassign [run_pex pex_spiral $spirals] status message
    set lines [regexp -all -inline -line {^Rspiral_l1 .*$} [output pex_spiral]]
    list $status [llength $lines] [lrange [lindex $lines 0] 3 4]
} {0 1 {sky130_fd_pr__res_generic_m5 w=4}}

test pex-spiral-2 {the C on each spiral terminal net equals the model's} {
    set text [output pex_spiral]
    set model [crescent::spiral_model {turns 2 diameter 80 width 4 spacing 2}]
    set c_a [named_capacitance $text l1.A Cspiral_]
    set c_b [named_capacitance $text l1.B Cspiral_]
    list [close_to $c_a [expr {[dict get $model c_a] + [dict get $model c_overlap]}] 1e-6] \
         [close_to $c_b [expr {[dict get $model c_b] + [dict get $model c_overlap]}] 1e-6] \
         [expr {[dict get $model c_a] > 1e-14}]
} {1 1 1}

# With the winding erased, the terminal nets hold only the lead, pad, via
# and underpass, as in a layout drawn without the winding.
test pex-spiral-3 {the extraction holds no winding C on the spiral's nets} {
    lassign [run_pex pex_spiral_bare $none] status message
    set bare [crescent::pex_capacitance_check [work_file pex_spiral_bare plain.spice] \
        [output pex_spiral] Cspiral_]
    list $status [dict get $bare pass]
} {0 1}

test pex-spiral-4 {the spiral list names the spiral's nodes, its inductance and the joints' R} {
    set line [lindex [regexp -all -inline -line {^spiral .*$} [output pex_spiral spirals]] 0]
    set model [crescent::spiral_model {turns 2 diameter 80 width 4 spacing 2}]
    lassign $line - name a b inductance r
    list $name $a $b $inductance \
        [close_to [string range $r 2 end] [expr {[dict get $model r_winding] - [dict get $model r_rm5]}] 1e-3]
} {l1 l1.A l1.B 1.0000e-09 1}

test pex-spiral-5 {a spiral of the list missing from the layout fails, naming it} {
    lassign [run_pex pex_spiral_bare $spirals] status message
    list $status [string match "*spiral l1 (p to q*missing from the layout*" $message]
} {1 1}

test pex-spiral-6 {an extra spiral in the layout fails, naming it} {
    lassign [run_pex pex_spiral_two $spirals] status message
    list $status [string match "*extra spiral l2 (crescent_spiral_n2_d80_w4_s2) between r and s*" $message]
} {1 1}

test pex-spiral-7 {a spiral shorted by a strap fails, naming it} {
    lassign [run_pex pex_spiral_strap $spirals] status message
    list $status [string match "*spiral l1 (instance l1) is shorted: both terminals are on net p*" $message] \
        [string match *missing* $message]
} {1 1 0}

test pex-spiral-8 {two spirals of the list are both added} {
    set list [spirals_file two.txt [list \
        "spiral l1 p q 1e-9" "spiral_shape l1 turns 2 diameter 80 width 4 spacing 2" \
        "spiral l2 s r 2e-9" "spiral_shape l2 turns 2 diameter 80 width 4 spacing 2"]]
    lassign [run_pex pex_spiral_two $list] status message
    list $status [llength [regexp -all -inline -line {^Rspiral_l[12] } [output pex_spiral_two]]] \
        [regexp -all -inline -line {^spiral l2 +\S+ +\S+} [output pex_spiral_two spirals]]
} {0 2 {{spiral l2   l2.B       l2.A}}}

test pex-spiral-9 {a spiral of another shape between the nets fails, naming it} {
    set list [spirals_file shape.txt [list \
        "spiral l1 p q 1e-9" "spiral_shape l1 turns 2 diameter 90 width 4 spacing 2"]]
    lassign [run_pex pex_spiral $list] status message
    list $status [string match "*spiral l1 between p and q is drawn as crescent_spiral_n2_d80_w4_s2*" $message]
} {1 1}

test pex-spiral-9a {a shape that gives the drawn lead is the same spiral} {
    set list [spirals_file lead.txt [list \
        "spiral l1 p q 1e-9" "spiral_shape l1 turns 2 diameter 80 width 4 spacing 2 lead 10"]]
    lassign [run_pex pex_spiral $list] status message
    list $status [llength [regexp -all -inline -line {^Rspiral_l1 } [output pex_spiral]]]
} {0 1}

test pex-spiral-9b {a spiral with another lead fails, naming it} {
    set list [spirals_file longlead.txt [list \
        "spiral l1 p q 1e-9" "spiral_shape l1 turns 2 diameter 80 width 4 spacing 2 lead 40"]]
    lassign [run_pex pex_spiral $list] status message
    list $status [string match "*spiral l1 between p and q is drawn as*lead 40 um*" $message]
} {1 1}

test pex-spiral-9c {a shape line with a lead but no value fails} {
    set list [spirals_file badlead.txt [list \
        "spiral l1 p q 1e-9" "spiral_shape l1 turns 2 diameter 80 width 4 spacing 2 lead"]]
    lassign [run_pex pex_spiral $list] status message
    list $status [string match "*is not 'spiral_shape NAME*" $message]
} {1 1}

test pex-spiral-10 {a spiral list without the shape of a spiral fails} {
    set list [spirals_file noshape.txt [list "spiral l1 p q 1e-9"]]
    lassign [run_pex pex_spiral $list] status message
    list $status [string match "*no spiral_shape for spiral l1*" $message]
} {1 1}

# -----------------------------------------------------------------------------
# Devices, ports and refused inputs
# -----------------------------------------------------------------------------

test pex-devices-1 {MOS, MiM, res_xhigh_po and pnp extract with R and hold every net's C} {
    lassign [run_pex pex_devices $none] status message
    set check [crescent::pex_capacitance_check [work_file pex_devices plain.spice] [output pex_devices]]
    set text [output pex_devices]
    list $status [dict get $check pass] [llength [regexp -all -inline -line {^X\d+ } $text]] \
        [expr {[llength [regexp -all -inline -line {^Rp\d+ } $text]] > 100}]
} {0 1 32 1}

test pex-ports-1 {two ports on one net are refused before extresist} {
    lassign [run_pex pex_ports $none] status message
    list $status [string match "*ports * and * are shorted on one net*" $message]
} {1 1}

test pex-ports-2 {the ports follow the schematic's order} {
    set schematic [file join $scratch wires.spice]
    write_text $schematic ".subckt pex_wires c a\n.ends\n"
    lassign [run_pex pex_wires $none --schematic $schematic] status message
    list $status [regexp -inline -line {^\.subckt.*$} [output pex_wires]]
} {0 {{.subckt pex_wires c a}}}

test pex-ports-3 {a schematic with other ports fails} {
    set schematic [file join $scratch other.spice]
    write_text $schematic ".subckt pex_wires a b\n.ends\n"
    lassign [run_pex pex_wires $none --schematic $schematic] status message
    list $status [string match "*the layout has ports a, c, the schematic a, b*" $message]
} {1 1}

test pex-lump-1 {a lumped net keeps its C on one node and loses its R} {
    lassign [run_pex pex_spiral $::spirals --lump q] status message
    set text [output pex_spiral]
    set check [crescent::pex_capacitance_check [work_file pex_spiral plain.spice] $text Cspiral_]
    list $status [dict get $check pass] [regexp -all -line {^Rp\d+ .*\mq\M} $text] \
        [regexp -inline -line {^Rspiral_l1 \S+ \S+} $text] [regexp -line {^\* lumped, without R: q$} $text]
} {0 1 0 {{Rspiral_l1 l1.A q}} 1}

test pex-lump-2 {a lumped net that is no net of the layout fails} {
    lassign [run_pex pex_spiral $::spirals --lump nonet] status message
    list $status [string match "*net nonet to be lumped is no net*" $message]
} {1 1}

test pex-gds-1 {a cut GDS fails} {
    set gds [file join $scratch pex_cut.gds]
    set channel [open [file join $scratch pex_wire.gds] rb]
    set bytes [read $channel]
    close $channel
    set channel [open $gds wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    lassign [run_pex pex_cut $none] status message
    set status
} 1

# -----------------------------------------------------------------------------
# Cut or garbled extraction files
# -----------------------------------------------------------------------------
# The merge is run on a copy of the devices cell's work folder with one
# file damaged.

proc damaged {name edit} {
    set work [file join $::scratch damaged.work]
    file delete -force $work
    file copy [file join $::scratch out pex_devices.work] $work
    set path [file join $work ext $name]
    write_text $path [apply [list text $edit] [read_text $path]]
    crescent::pex_merge [pex::inputs $work pex_devices $::none ""]
}

test pex-damaged-0 {the undamaged copy merges} {
    dict get [damaged plain.spice {string cat $text}] devices
} 32

test pex-damaged-1 {a resistance file cut in half fails} -body {
    damaged pex_devices_pex.res.ext {string range $text 0 [expr {[string length $text] / 2}]}
} -returnCodes error -match glob -result *

test pex-damaged-2 {a resistance file cut at a line end fails} -body {
    damaged pex_devices_pex.res.ext {
        set lines [split $text \n]
        join [lrange $lines 0 [expr {[llength $lines] * 3 / 4}]] \n
    }
} -returnCodes error -match glob -result *

# Cut at a net's boundary, the last nets lose their whole network, and
# their devices' terminals are left on nodes that nothing joins.
test pex-damaged-2b {a resistance file without its last net's network fails} -body {
    damaged pex_devices_pex.res.ext {
        set lines [split [string trimright $text \n] \n]
        set last [lindex [regexp -inline {^rnode "([^".]+)} [lsearch -inline -regexp $lines {^rnode}]] 1]
        join [lsearch -all -inline -not -regexp $lines "\"$last\[.\"\]"] \n
    }
} -returnCodes error -match glob -result {*resistors*}

test pex-damaged-3 {a garbled resistor line fails} -body {
    damaged pex_devices_pex.res.ext {regsub {\nresist "([^"]+)" "([^"]+)" [0-9.]+\n} $text "\nresist \"\\1\" \"\\2\" 1.2.3\n"}
} -returnCodes error -match glob -result {*garbled resist*}

test pex-damaged-4 {a plain netlist cut before .ends fails} -body {
    damaged plain.spice {string range $text 0 [expr {[string first .ends $text] - 1}]}
} -returnCodes error -match glob -result {*cut short*}

test pex-damaged-5 {a resistance netlist with a device on another net fails} -body {
    damaged rc.spice {regsub {\n(X\d+) \S+ } $text "\n\\1 d2_top "}
} -returnCodes error -match glob -result {*device X*}

test pex-damaged-6 {an extraction file cut before its substrate fails} -body {
    damaged pex_devices_pex.ext {string range $text 0 [expr {[string first "\nsubstrate " $text]}]}
} -returnCodes error -match glob -result *

test pex-damaged-7 {a garbled spiral list of Magic fails} -body {
    damaged ../spirals.txt {string cat "cell \{ broken\n"}
} -returnCodes error -match glob -result {*garbled*}

# -----------------------------------------------------------------------------
# Distributed gates
# -----------------------------------------------------------------------------
# A finger of w = 5 um, l = 0.15 um on poly of 48.2 ohm/sq: half its
# channel is 803.33 ohm. extresist gives 1045.84 ohm to each head, so the
# head is 242.51 ohm. Fed from both ends the finger acts as 1606.67 / 12 +
# 242.51 / 2 = 255.14 ohm, where the lumped pair reads 522.92 ohm.

proc finger {gate {w 5} {l 0.15}} {
    return [dict create name X$gate model sky130_fd_pr__nfet_01v8 nodes [list d $gate s b] \
        params [list ad=1 w=$w l=$l]]
}

proc parallel {a b} { expr {$a * $b / ($a + $b)} }

test pex-gate-1 {a gate between two heads acts as the distributed finger} {
    lassign [crescent::pex_distributed_gates {{g h1 1045.84} {h2 g 1045.84}} [list [finger g]] 48.2] \
        resistors changed
    set r [parallel [lindex $resistors 0 2] [lindex $resistors 1 2]]
    list $changed [expr {abs($r - 255.14) < 0.1}] [expr {abs($r - 522.92) > 100}]
} {1 1 1}

test pex-gate-2 {only the gate's own resistors change} {
    lassign [crescent::pex_distributed_gates {{g h1 1045.84} {h1 x 7.0} {h2 g 1045.84}} [list [finger g]] 48.2] \
        resistors changed
    lindex $resistors 1 2
} 7.0

test pex-gate-3 {a gate with one or three resistors is left as it is} {
    set one [crescent::pex_distributed_gates {{g h1 1045.84}} [list [finger g]] 48.2]
    set three [crescent::pex_distributed_gates {{g h1 1045.84} {g h2 1045.84} {g h3 1045.84}} [list [finger g]] 48.2]
    list [lindex $one 1] [lindex $one 0 0 2] [lindex $three 1]
} {0 1045.84 0}

test pex-gate-4 {a resistor under the half channel leaves the gate as it is} {
    lassign [crescent::pex_distributed_gates {{g h1 1045.84} {h2 g 800.0}} [list [finger g]] 48.2] resistors changed
    list $changed [lindex $resistors 1 2]
} {0 800.0}

test pex-gate-5 {a gate node shared by two devices or joined to another gate is left as it is} {
    set shared [crescent::pex_distributed_gates {{g h1 1045.84} {h2 g 1045.84}} [list [finger g] [finger g]] 48.2]
    set joined [crescent::pex_distributed_gates {{g g2 1045.84} {h2 g 1045.84} {g2 h3 1045.84} {h4 g2 1045.84}} \
        [list [finger g] [finger g2]] 48.2]
    list [lindex $shared 1] [lindex $joined 1]
} {0 0}

test pex-gate-6 {the correction follows W and L} {
    lassign [crescent::pex_distributed_gates {{g h1 600} {h2 g 600}} [list [finger g 2.5 0.3]] 48.2] resistors
    expr {abs([lindex $resistors 0 2] - (600 - 2.0 / 3.0 * 48.2 * 1.25 / 0.3)) < 1e-9}
} 1

test pex-gate-7 {a device without l or with a garbled w fails} {
    set none [dict create name X1 model sky130_fd_pr__nfet_01v8 nodes {d g s b} params {w=5}]
    set bad [finger g 5x]
    list [catch {crescent::pex_distributed_gates {} [list $none] 48.2} m1] [string match "*gives no w and l*" $m1] \
        [catch {crescent::pex_distributed_gates {} [list $bad] 48.2} m2] [string match "*has w = '5x'*" $m2]
} {1 1 1 1}

test pex-gate-8 {poly's sheet R is read from the kit's Magic tech file} {
    crescent::pex_poly_sheet
} 48.2

file delete -force $scratch
cleanupTests
