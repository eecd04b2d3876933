# =============================================================================
# lna_sizing.test          LNA hand sizing against calculation and simulation
# =============================================================================

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require crescent
source [file join $root primitives benches common.tcl]

# sizing.out as a dict of its "name = value" lines
proc read_sizing {path} {
    set values {}
    foreach line [split [benchkit::read_text $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

set sizing [read_sizing [file join $root lna sizing.out]]
proc value {key} { dict get $::sizing $key }
set pi [expr {acos(-1)}]
set w  [expr {2 * $pi * 2.44e9}]

# -----------------------------------------------------------------------------
# Calculation from the printed two-port
# -----------------------------------------------------------------------------
# Zn = (r_lg + j w Lg + 1 / Yin) || 1 / (j w C_n_in) and
# Zin = (Zn + 1 / (j w (Cin + C_rfin_n_in))) || 1 / (j w C_rfin), with
#   Yin = Y11' - Y12' Y21' / (Y22' + 1 / (r_ls + j w Ls)),
# Y11' = Y11 + j w (Cadd + C_lg), Y22' = Y22 + j w Cadd and
# Y12' = Y12 - j w Cadd, Y21' = Y21 - j w Cadd. Complex numbers are Tcl
# lists here, written out apart from the sizing script.

proc complex {key} {
    list [value ${key}_real] [value ${key}_imag]
}
proc times {a b} {
    lassign $a p q
    lassign $b r t
    list [expr {$p * $r - $q * $t}] [expr {$p * $t + $q * $r}]
}
proc over {a b} {
    lassign $a p q
    lassign $b r t
    set d [expr {$r * $r + $t * $t}]
    list [expr {($p * $r + $q * $t) / $d}] [expr {($q * $r - $p * $t) / $d}]
}
proc plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc parallel_c {z c} {
    global w
    over {1 0} [plus [over {1 0} $z] [list 0 [expr {$w * $c}]]]
}

proc gate_z {} {
    global w
    set jcadd [list 0 [expr {$w * [value cadd]}]]
    set y11 [plus [complex y11] [list 0 [expr {$w * ([value cadd] + [value c_lg_gate])}]]]
    set y22 [plus [complex y22] $jcadd]
    set y12 [plus [complex y12] [list 0 [expr {-$w * [value cadd]}]]]
    set y21 [plus [complex y21] [list 0 [expr {-$w * [value cadd]}]]]
    set zls [list [value r_ls] [expr {$w * [value ls]}]]
    set load [plus $y22 [over {1 0} $zls]]
    set feedback [over [times $y12 $y21] $load]
    set yin [plus $y11 [list [expr {-[lindex $feedback 0]}] [expr {-[lindex $feedback 1]}]]]
    over {1 0} $yin
}

proc calculated_zin {} {
    global w
    set zn [parallel_c [plus [gate_z] [list [value r_lg] [expr {$w * [value lg]}]]] [value c_n_in]]
    set zcin [list 0 [expr {-1.0 / ($w * ([value cin] + [value c_rfin_n_in]))}]]
    parallel_c [plus $zn $zcin] [value c_rfin]
}

test lna-sizing-1 {Re(Zin) from the two-port is the aim of 40 ohm} {
    set real [lindex [calculated_zin] 0]
    expr {abs($real - [value zin_real_target]) < 0.05}
} 1

test lna-sizing-2 {Im(Zin) from the two-port is 0 at 2.44 GHz} {
    expr {abs([lindex [calculated_zin] 1]) < 0.05}
} 1

test lna-sizing-3 {Cgg holds its share of the gate capacitance} {
    set share [expr {[value m1_cgg] / ([value m1_cgg] + [value cadd] + [value c_lg_gate])}]
    expr {abs($share - [value cgg_share]) < 0.002}
} 1

# The classic Re(Zin) = Ls gm / C reads far above the aim here, because the
# gate's shunt C to ground (Cgd with Miller gain, Cgb, Lg's own C) divides the
# degenerated core's real part. The test holds that the two-port result lies
# well under the classic one, so a sizing that fell back to it is caught.
test lna-sizing-4 {the classic formula overstates Re(Zin) by at least 1.5 times} {
    set classic [expr {[value r_ls] + [value r_lg] + [value ls] * [value m1_gm] / [value c_total]}]
    expr {$classic > 1.5 * [value zin_real_target]}
} 1

# -----------------------------------------------------------------------------
# Second simulation: AC run of the sized core
# -----------------------------------------------------------------------------
# M1 under its cascode M2 at the sizing's bias, Cin, Lg and Ls as ideal
# inductors with their model R, Lg's gate-side C and Cadd, and the layout's
# junctions and C of parasitics.out. Zin is read at the
# input port and Gm as the cascode's drain current over the source EMF
# behind 50 ohm.

# parasitics.out: junctions by device and node, and C by node pair or node
proc read_parasitics {path} {
    set result {}
    foreach line [split [benchkit::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            junction { dict set result "[lindex $words 1] [lindex $words 3]" [lrange $words 4 5] }
            cpair    { dict set result "[lindex $words 1] [lindex $words 2]" [lindex $words 3] }
            cground  { dict set result [lindex $words 1] [lindex $words 2] }
        }
    }
    return $result
}
set parasitics [read_parasitics [file join $root lna parasitics.out]]

proc junction {device drain source} {
    lassign [dict get $::parasitics "$device $drain"] ad pd
    lassign [dict get $::parasitics "$device $source"] as ps
    return "ad=$ad pd=$pd as=$as ps=$ps"
}

proc core_deck {path} {
    set library [file join $::env(PDK_ROOT) {*}$crescent::tech::model_library]
    set channel [open $path w]
    puts $channel "* sized LNA core"
    puts $channel ".lib \"$library\" tt"
    puts $channel ".temp 27"
    puts $channel "vs src 0 dc 0 ac 1"
    puts $channel "rs src in 50"
    puts $channel "cin in a [value cin]"
    puts $channel "crfin in 0 [value c_rfin]"
    puts $channel "ccouple in a [value c_rfin_n_in]"
    puts $channel "cnin a 0 [value c_n_in]"
    puts $channel "llg a b [value lg]"
    puts $channel "rlg b g [value r_lg]"
    if {[value c_lg_gate] > 0} {
        puts $channel "clg g 0 [value c_lg_gate]"
    }
    puts $channel "rbias gb g 20meg"
    puts $channel "vgb gb 0 dc [expr {[value m1_vgs] + [value r_ls] * [value m1_current]}]"
    puts $channel "cadd g s [value cadd]"
    puts $channel "lls s t [value ls]"
    puts $channel "rls t 0 [value r_ls]"
    set size "w=[value m1_finger_um] l=[value m1_length_um] m=[value m1_fingers]"
    puts $channel "xm1 x g s 0 sky130_fd_pr__nfet_01v8 $size [junction m1 x1 s1]"
    puts $channel "xm2 d c x 0 sky130_fd_pr__nfet_01v8 $size [junction m2 d2 x1]"
    set index 0
    foreach {key a b} {{g1 s1} g s {g1 x1} g x {s1 x1} s x {x1 d2} x d {g1 d2} g d {s1 d2} s d} {
        if {[dict exists $::parasitics $key]} {
            puts $channel "cp[incr index] $a $b [dict get $::parasitics $key]"
        }
    }
    foreach {node name} {g1 g s1 s x1 x d2 d} {
        puts $channel "cp[incr index] $name 0 [dict get $::parasitics $node]"
    }
    puts $channel "vc c 0 dc [value m2_vcas]"
    puts $channel "vd d 0 dc 1.8"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "ac lin 1 2.44e9 2.44e9"
    puts $channel "let zin = v(in) / -i(vs)"
    puts $channel "let zin_real = real(zin)"
    puts $channel "let zin_imag = imag(zin)"
    puts $channel "let gm_effective = mag(i(vd))"
    puts $channel "echo \"core_zin_real \$&zin_real\""
    puts $channel "echo \"core_zin_imag \$&zin_imag\""
    puts $channel "echo \"core_gm \$&gm_effective\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
core_deck [file join $scratch core.sp]
benchkit::ngspice $scratch [file join $scratch core.sp] [file join $scratch core.log]
set log [file join $scratch core.log]

# The model and the run share the device, so they agree closely once the
# gate is raised by the DC drop across Ls's R. 2 ohm and 5 % are allowed; a
# factor of 2 in Ls, Lg or a capacitor moves Zin by tens of ohm.
test lna-sizing-5 {predicted Re(Zin) against the AC run} {
    set real [benchkit::tagged $log core_zin_real]
    expr {abs($real - [value zin_real]) < 2.0}
} 1

test lna-sizing-6 {predicted Im(Zin) against the AC run} {
    set imaginary [benchkit::tagged $log core_zin_imag]
    expr {abs($imaginary - [value zin_imag]) < 2.0}
} 1

test lna-sizing-7 {predicted effective Gm against the AC run, within 5 %} {
    set gm [benchkit::tagged $log core_gm]
    expr {abs($gm - [value gm_effective]) / [value gm_effective] < 0.05}
} 1

file delete -force $scratch
cleanupTests
