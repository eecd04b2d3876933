# =============================================================================
# nfet.tcl                 maximum oscillation frequency of the nfet
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root primitives benches common.tcl]

namespace eval nfetbench {
    variable density 0.2e-3
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# The drain current is set to density times total width by sweeping the gate
# and interpolating. Two AC runs then drive the gate and the drain in turn,
# each port AC-shorted while the other is driven, for the Y parameters, and
# fmax is where Mason's unilateral gain U falls through 1. Below about 3 GHz
# U comes out negative, because Re(Y11) there is at the solver's noise, so
# the last crossing is taken.
proc nfetbench::write_deck {path header netlist cell width vds} {
    variable density
    set current [expr {$density * $width}]
    set channel [open $path w]
    puts $channel "* nfet maximum oscillation frequency testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ""
    puts $channel "xdut d g 0 0 $cell"
    puts $channel "vg g 0 dc 0.6 ac 1"
    puts $channel "vd d 0 dc $vds ac 0"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "dc vg 0.3 1.5 0.002"
    puts $channel "let id = -i(vd)"
    puts $channel "meas dc vbias when id=$current cross=1"
    puts $channel "echo \"nfet_vgs \$&vbias\""
    puts $channel "alter vg dc = \$&vbias"
    puts $channel "op"
    puts $channel "let idc = -i(vd)"
    puts $channel "echo \"nfet_id \$&idc\""
    foreach run {gate drain} {
        if {$run eq "gate"} {
            puts $channel "alter @vg\[acmag\] = 1"
            puts $channel "alter @vd\[acmag\] = 0"
        } else {
            puts $channel "alter @vg\[acmag\] = 0"
            puts $channel "alter @vd\[acmag\] = 1"
        }
        puts $channel "ac dec 20 1e8 1e12"
        puts $channel "let ${run}_i1 = -i(vg)"
        puts $channel "let ${run}_i2 = -i(vd)"
    }
    puts $channel "let y11 = ac1.gate_i1"
    puts $channel "let y21 = ac1.gate_i2"
    puts $channel "let y12 = drain_i1"
    puts $channel "let y22 = drain_i2"
    puts $channel "let num = mag(y21 - y12)^2"
    puts $channel "let den = 4 * (real(y11) * real(y22) - real(y12) * real(y21))"
    puts $channel "let u = real(num / den)"
    puts $channel "meas ac fmax when u=1 fall=last"
    puts $channel "echo \"nfet_fmax \$&fmax\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc nfetbench::main {arguments} {
    variable density
    if {[llength $arguments] != 2} {
        error "usage: tclsh nfet.tcl CELL TOTAL_WIDTH_UM"
    }
    lassign $arguments cell width
    if {![string is double -strict $width] || $width <= 0} {
        error "total width '$width' is not a positive number"
    }
    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set vdd       [benchkit::input SIGNOFF_VDD]
    file mkdir $directory
    set ports [benchkit::ports $netlist $cell]
    if {$ports ne {D G S B}} {
        error "$cell has ports '$ports' in $netlist, expected D G S B"
    }

    set deck [file join $directory nfet.sp]
    set log  [file join $directory nfet.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $cell $width \
        [expr {$vdd / 2.0}]
    benchkit::ngspice $directory $deck $log

    set current [benchkit::tagged $log nfet_id]
    set target [expr {$density * $width}]
    if {abs($current - $target) > 0.02 * $target} {
        error "drain current [format %.4g $current] A missed its target [format %.4g $target] A"
    }
    set fmax [benchkit::tagged $log nfet_fmax]
    if {$fmax <= 1e9 || $fmax >= 1e12} {
        error "fmax [format %.4g $fmax] Hz lies outside the 1 GHz to 1 THz sweep"
    }
    puts [format "fmax_ghz = %.3f" [expr {$fmax / 1e9}]]
    puts [format "vgs_v = %.4f" [benchkit::tagged $log nfet_vgs]]
    puts [format "id_ma = %.4f" [expr {$current * 1e3}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {nfetbench::main $::argv} message]} {
        puts stderr "nfet.tcl: $message"
        exit 1
    }
    exit 0
}
