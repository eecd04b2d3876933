# =============================================================================
# cascode_mirror.test      cascode mirror checks, names and testbench
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set bench [file join $root primitives benches mirror.tcl]
source $bench

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc check {overrides} {
    return [crescent::cascode_mirror_name [crescent::cascode_mirror_check $overrides]]
}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test cascode-mirror-ratio-1 {ratio 1 passes} {
    check {ratio 1}
} crescent_mirror_n_r1_w2_nf2_l2_lc0p5

test cascode-mirror-ratio-2 {ratio 0 fails} -body {
    check {ratio 0}
} -returnCodes error -match glob -result {*ratio = 0 is under its minimum 1*}

test cascode-mirror-ratio-3 {a fractional ratio fails} -body {
    check {ratio 2.5}
} -returnCodes error -match glob -result {*ratio = '2.5' is not an integer*}

test cascode-mirror-ratio-4 {a ratio written as a real fails} -body {
    check {ratio 4.0}
} -returnCodes error -match glob -result {*ratio = '4.0' is not an integer*}

test cascode-mirror-w-1 {finger width at the kit minimum passes} {
    check {w 0.42}
} crescent_mirror_n_r4_w0p42_nf2_l2_lc0p5

test cascode-mirror-w-2 {finger width just under the kit minimum fails} -body {
    check {w 0.415}
} -returnCodes error -match glob -result {*cascode_mirror parameter w = 0.415 is under its minimum 0.42*}

test cascode-mirror-w-3 {a finger width off the grid fails} -body {
    check {w 0.422}
} -returnCodes error -match glob -result {*w = 0.422 is off the 0.005 um grid*}

test cascode-mirror-nf-1 {one unit finger passes} {
    check {nf 1}
} crescent_mirror_n_r4_w2_nf1_l2_lc0p5

test cascode-mirror-nf-2 {zero unit fingers fail} -body {
    check {nf 0}
} -returnCodes error -match glob -result {*nf = 0 is under its minimum 1*}

test cascode-mirror-nf-3 {a fractional finger count fails} -body {
    check {nf 1.5}
} -returnCodes error -match glob -result {*nf = '1.5' is not an integer*}

test cascode-mirror-l-1 {mirror length at the kit minimum passes} {
    check {l 0.15}
} crescent_mirror_n_r4_w2_nf2_l0p15_lc0p5

test cascode-mirror-l-2 {mirror length just under the kit minimum fails} -body {
    check {l 0.145}
} -returnCodes error -match glob -result {*parameter l = 0.145 is under its minimum 0.15*}

test cascode-mirror-lc-1 {cascode length at the kit minimum passes} {
    check {lc 0.15}
} crescent_mirror_n_r4_w2_nf2_l2_lc0p15

test cascode-mirror-lc-2 {cascode length just under the kit minimum fails} -body {
    check {lc 0.145}
} -returnCodes error -match glob -result {*parameter lc = 0.145 is under its minimum 0.15*}

test cascode-mirror-lc-3 {the pfet minimums are its own} {
    check {device pfet_01v8 w 0.42 l 0.15 lc 0.15}
} crescent_mirror_p_r4_w0p42_nf2_l0p15_lc0p15

# A unit of 33 fingers at L = 0.15 um is the longest row that its end taps
# hold within latch-up reach (see the mos tests).
test cascode-mirror-latchup-1 {33 unit fingers pass} {
    check {nf 33 l 0.15 lc 0.15}
} crescent_mirror_n_r4_w2_nf33_l0p15_lc0p15

test cascode-mirror-latchup-2 {34 unit fingers fail in the mirror unit} -body {
    check {nf 34 l 0.15 lc 0.15}
} -returnCodes error -match glob -result {*cascode_mirror parameter nf = 34 is over its maximum 33*}

# -----------------------------------------------------------------------------
# Malformed parameters
# -----------------------------------------------------------------------------

test cascode-mirror-number-1 {a length that is not a number fails} -body {
    check {l long}
} -returnCodes error -match glob -result {*parameter l = 'long' is not a number*}

test cascode-mirror-number-2 {a ratio that is not a number fails} -body {
    check {ratio four}
} -returnCodes error -match glob -result {*parameter ratio = 'four' is not a number*}

test cascode-mirror-number-3 {an empty finger width fails} -body {
    check {w {}}
} -returnCodes error -match glob -result {*parameter w = '' is not a number*}

test cascode-mirror-device-1 {a device the kit does not have fails} -body {
    check {device nokit_fet}
} -returnCodes error -match glob -result {*device = 'nokit_fet' is an unknown device*}

test cascode-mirror-device-2 {a kit device the mirror does not draw fails} -body {
    check {device pfet_01v8_lvt l 0.35 lc 0.35}
} -returnCodes error -match glob -result {*device = 'pfet_01v8_lvt' is not one of nfet_01v8 pfet_01v8*}

test cascode-mirror-parameter-1 {an unknown parameter fails} -body {
    check {fingers 2}
} -returnCodes error -match glob -result {*cascode_mirror has no parameter 'fingers'*}

test cascode-mirror-parameter-2 {an odd parameter list fails} -body {
    check {ratio}
} -returnCodes error -match glob -result {*must be name value pairs*}

# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

test cascode-mirror-name-1 {test instances} {
    list [check {device nfet_01v8 ratio 4 w 2 nf 2 l 2 lc 0.5}] \
        [check {device pfet_01v8 ratio 4 w 2 nf 2 l 2 lc 0.5}]
} {crescent_mirror_n_r4_w2_nf2_l2_lc0p5 crescent_mirror_p_r4_w2_nf2_l2_lc0p5}

test cascode-mirror-name-2 {sizes carry p for the decimal point} {
    check {ratio 12 w 1.25 nf 3 l 0.5 lc 0.15}
} crescent_mirror_n_r12_w1p25_nf3_l0p5_lc0p15

test cascode-mirror-name-3 {a name reads back its parameters} {
    set parameters [crescent::cascode_mirror_parse_name crescent_mirror_p_r3_w1p25_nf3_l0p5_lc1]
    lmap key {device ratio w nf l lc} { dict get $parameters $key }
} {pfet_01v8 3 1.25 3 0.5 1}

test cascode-mirror-name-4 {a name that is not a mirror fails} -body {
    crescent::cascode_mirror_parse_name crescent_mos_n_w5_nf8_l0p15
} -returnCodes error -match glob -result {*is not a cascode_mirror cell name*}

test cascode-mirror-name-5 {a name with an unknown device letter fails} -body {
    crescent::cascode_mirror_parse_name crescent_mirror_q_r4_w2_nf2_l2_lc0p5
} -returnCodes error -match glob -result {*names no cascode_mirror device (q)*}

test cascode-mirror-name-6 {a name that is not canonical fails} -body {
    crescent::cascode_mirror_parse_name crescent_mirror_n_r4_w2p0_nf2_l2_lc0p5
} -returnCodes error -match glob -result {*is not the canonical name*}

test cascode-mirror-name-7 {a name below the limits fails} -body {
    crescent::cascode_mirror_parse_name crescent_mirror_n_r0_w2_nf2_l2_lc0p5
} -returnCodes error -match glob -result {*ratio = 0 is under its minimum 1*}

# -----------------------------------------------------------------------------
# Testbench: conditions and devices
# -----------------------------------------------------------------------------
# The input current is 5 uA per square of M1 for the nfet and 1.25 uA for the
# pfet: w 2 um, nf 2 and l 2 um give 10 uA and 2.5 uA.

test cascode-mirror-bench-current-1 {input currents of the test instances} {
    lmap device {nfet_01v8 pfet_01v8} {
        format %.4g [mirrorbench::input_current [crescent::cascode_mirror_check [list device $device]]]
    }
} {1e-05 2.5e-06}

test cascode-mirror-bench-devices-1 {devices of a schematic netlist} {
    mirrorbench::mirror_devices [case cascode_mirror_cells.spice] \
        crescent_mirror_p_r4_w2_nf2_l2_lc0p5 sky130_fd_pr__pfet_01v8
} {m1 xm1 m2 xm2 m3 xm3 m4 xm4}

test cascode-mirror-bench-devices-2 {devices of an extracted netlist with split nets} {
    mirrorbench::mirror_devices [case cascode_mirror_extracted.spice] \
        crescent_mirror_n_r1_w2_nf2_l2_lc0p5 sky130_fd_pr__nfet_01v8
} {m1 {x1 x2} m2 {x3 x4} m3 {x5 x6} m4 {x7 x8}}

test cascode-mirror-bench-devices-3 {a netlist without the output cascode fails} -body {
    mirrorbench::mirror_devices [case cascode_mirror_no_output.spice] \
        crescent_mirror_n_r4_w2_nf2_l2_lc0p5 sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {*mirror device xm2 drives no cascode*}

test cascode-mirror-bench-devices-4 {a model the cell does not use finds nothing} -body {
    mirrorbench::mirror_devices [case cascode_mirror_cells.spice] \
        crescent_mirror_n_r4_w2_nf2_l2_lc0p5 sky130_fd_pr__pfet_01v8
} -returnCodes error -match glob -result {*no m1 device of model sky130_fd_pr__pfet_01v8*}

# -----------------------------------------------------------------------------
# Testbench: reading the ngspice log
# -----------------------------------------------------------------------------

set devices {m1 xm1 m2 xm2 m3 xm3 m4 xm4}

test cascode-mirror-bench-read-1 {an nfet mirror sinks its output current} {
    format %.4g [mirrorbench::output_current [case cascode_mirror_ngspice_good.out] 0 nfet_01v8]
} 4.08e-05

test cascode-mirror-bench-read-2 {a pfet mirror sources its output current} {
    format %.4g [mirrorbench::output_current [case cascode_mirror_ngspice_good.out] 1 pfet_01v8]
} 9.9e-06

test cascode-mirror-bench-read-3 {margins are |Vds| - |Vdsat| of each group} {
    set margins [mirrorbench::margins [case cascode_mirror_ngspice_good.out] 1 $devices]
    lmap group {m1 m2 m3 m4} { format %.6f [dict get $margins $group] }
} {0.116861 0.115085 0.769175 0.493549}

test cascode-mirror-bench-read-4 {a garbled current fails} -body {
    mirrorbench::output_current [case cascode_mirror_ngspice_garbled.out] 0 nfet_01v8
} -returnCodes error -match glob -result {*is not a finite number (-4.0q8E-05)*}

test cascode-mirror-bench-read-5 {a saturation voltage that is not a number fails} -body {
    mirrorbench::margins [case cascode_mirror_ngspice_nan.out] 1 $devices
} -returnCodes error -match glob -result {*'mirror1_vdsat_xm2' in * is not a finite number (nan)*}

test cascode-mirror-bench-read-6 {a log cut short fails} -body {
    mirrorbench::margins [case cascode_mirror_ngspice_cut.out] 1 $devices
} -returnCodes error -match glob -result {*expected one 'mirror1_vds_xm3' line*found 0*}

test cascode-mirror-bench-read-7 {an ngspice error fails even with every value} -body {
    mirrorbench::output_current [case cascode_mirror_ngspice_error.out] 0 nfet_01v8
} -returnCodes error -match glob -result {*ngspice reported: Error: no such vector*}

test cascode-mirror-bench-read-8 {a missing log fails} -body {
    mirrorbench::output_current [case cascode_mirror_ngspice_no_such.out] 0 nfet_01v8
} -returnCodes error -match glob -result {*no ngspice log*}

# -----------------------------------------------------------------------------
# Testbench: the whole command
# -----------------------------------------------------------------------------

# Runs the bench as signoff does and returns its exit status and output.
proc run_bench {cells settings} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD CRESCENT_NGSPICE}
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $settings $name]} {
            set ::env($name) [dict get $settings $name]
        }
    }
    set status [catch {exec [info nameofexecutable] $::bench {*}$cells 2>@1} output]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return [list $status $output]
}

proc fake_ngspice {what} {
    return [list [info nameofexecutable] [case mim_fake_ngspice.tcl] $what]
}

proc figures {output name} {
    return [lmap {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] { set value }]
}

set header [file join $scratch header.spice]
set channel [open $header w]
puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
close $channel

set test_cells {crescent_mirror_n_r4_w2_nf2_l2_lc0p5 crescent_mirror_p_r4_w2_nf2_l2_lc0p5}
set inputs [list \
    SIGNOFF_HEADER  $header \
    SIGNOFF_NETLIST [case cascode_mirror_cells.spice] \
    SIGNOFF_DIR     [file join $scratch run] \
    SIGNOFF_VDD     1.8 \
]

# The good log holds Iout = 40.8 uA for the nfet mirror against 4 x 10 uA and
# 9.9 uA for the pfet mirror against 4 x 2.5 uA.
test cascode-mirror-bench-exit-1 {figures of a good log} -body {
    lassign [run_bench $test_cells [dict replace $inputs \
        CRESCENT_NGSPICE [fake_ngspice [case cascode_mirror_ngspice_good.out]]]] status output
    set expected [list \
        [format %.4f [expr {100.0 * (40.8e-6 / (4 * 10e-6) - 1)}]] \
        [format %.4f [expr {100.0 * (9.9e-6 / (4 * 2.5e-6) - 1)}]]]
    list $status [expr {[figures $output ratio_err_pct] eq $expected}] \
        [figures $output iout_ua] [figures $output m1_margin_mv]
} -result {0 1 {40.80000 9.90000} {112.30 116.86}}

test cascode-mirror-bench-exit-2 {a failed simulation exits non-zero} -body {
    run_bench $test_cells [dict replace $inputs CRESCENT_NGSPICE [fake_ngspice fail]]
} -match glob -result {1 *ngspice failed*}

test cascode-mirror-bench-exit-3 {a garbled log exits non-zero} -body {
    run_bench $test_cells [dict replace $inputs \
        CRESCENT_NGSPICE [fake_ngspice [case cascode_mirror_ngspice_garbled.out]]]
} -match glob -result {1 *is not a finite number*}

test cascode-mirror-bench-exit-4 {a log without the margins exits non-zero} -body {
    run_bench $test_cells [dict replace $inputs \
        CRESCENT_NGSPICE [fake_ngspice [case cascode_mirror_ngspice_cut.out]]]
} -match glob -result {1 *found 0*}

test cascode-mirror-bench-exit-5 {a missing supply input exits non-zero} -body {
    run_bench $test_cells [dict remove $inputs SIGNOFF_VDD]
} -match glob -result {1 *SIGNOFF_VDD is not set*}

test cascode-mirror-bench-exit-6 {a supply that is not a number exits non-zero} -body {
    run_bench $test_cells [dict replace $inputs SIGNOFF_VDD 1,8]
} -match glob -result {1 *SIGNOFF_VDD = '1,8' is not a positive number*}

test cascode-mirror-bench-exit-7 {a cell that is not a mirror exits non-zero} -body {
    run_bench crescent_mos_n_w5_nf8_l0p15 $inputs
} -match glob -result {1 *is not a cascode_mirror cell name*}

test cascode-mirror-bench-exit-8 {a netlist without the cell exits non-zero} -body {
    run_bench crescent_mirror_n_r1_w2_nf2_l2_lc0p5 $inputs
} -match glob -result {1 *no subcircuit crescent_mirror_n_r1_w2_nf2_l2_lc0p5*}

# -----------------------------------------------------------------------------
# Testbench: the deck in ngspice
# -----------------------------------------------------------------------------
# Linear resistors stand in for both mirrors: Rin from IN to S and Rout from
# OUT to IN, with OUT held at vdd / 2 = 0.9 V. The input current flows into
# IN for the nfet (S at ground) and out of it for the pfet (S at the supply),
# so a swapped source, output sign or supply split moves the result. The node
# equation at IN gives 0.6667 V and 23.333 uA (-41.667 %) for the nfet with
# 20 and 10 kohm, and 1.6022 V and 7.391 uA (-26.087 %) for the pfet with
# 20 and 95 kohm.
test cascode-mirror-bench-deck-1 {a resistor stand-in reads its calculated ratio error} -body {
    set directory [file join $scratch standin]
    file mkdir $directory
    set deck [file join $directory mirror.sp]
    set log  [file join $directory mirror.log]
    set setups {}
    foreach cell $test_cells {
        set parameters [crescent::cascode_mirror_parse_name $cell]
        lappend setups [dict create cell $cell parameters $parameters \
            iin [mirrorbench::input_current $parameters] devices {}]
    }
    mirrorbench::write_deck $deck $header [case cascode_mirror_standin.spice] 1.8 $setups
    benchkit::ngspice $directory $deck $log

    set result {}
    set index 0
    foreach setup $setups rail {0.0 1.8} sign {1 -1} iin {10e-6 2.5e-6} rin {20e3 20e3} rout {10e3 95e3} {
        set parameters [dict get $setup parameters]
        set measured [mirrorbench::ratio_error \
            [mirrorbench::output_current $log $index [dict get $parameters device]] \
            [dict get $parameters ratio] [dict get $setup iin]]
        set vout 0.9
        set vin [expr {($rail / $rin + $vout / $rout + $sign * $iin) / (1.0 / $rin + 1.0 / $rout)}]
        set iout [expr {$sign * ($vout - $vin) / $rout}]
        set expected [expr {100.0 * ($iout / (4 * $iin) - 1)}]
        lappend result [format %.3f $expected] [expr {abs($measured - $expected) < 1e-3}]
        incr index
    }
    set result
} -result {-41.667 1 -26.087 1}

# The schematics of both test instances in ngspice with the kit at tt. The
# bias copies M3 at M3's own current, so M1's drain must sit at the 0.3 V
# lift above S, and the schematic ratio error is a few hundredths of 1 %.
test cascode-mirror-bench-run-1 {the test instances simulated in ngspice} -body {
    set directory [file join $scratch kit]
    lassign [run_bench $test_cells [dict replace $inputs SIGNOFF_DIR $directory]] status output
    if {$status} {
        error $output
    }
    set log [file join $directory mirror.log]
    set result {}
    foreach index {0 1} error_pct [figures $output ratio_err_pct] {
        set vds [benchkit::tagged $log mirror${index}_vds_xm1]
        lappend result [expr {abs($error_pct) < 0.1}] [expr {abs(abs($vds) - 0.3) < 0.01}]
    }
    set channel [open [file join $directory .spiceinit] r]
    set init [read $channel]
    close $channel
    lappend result [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1 1 1}

file delete -force $scratch
cleanupTests
