# =============================================================================
# comparator_sizing.test   comparator sizing, its checks and the schematic
# =============================================================================

package require tcltest
namespace import tcltest::*
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root comparator strongarm sizing.tcl]

set sizing_out [file join $root comparator strongarm sizing.out]
set schematic  [file join $root comparator strongarm strongarm.spice]

# sizing.out as a dict of its "name = value" lines, and its point lines
proc read_sizing {path} {
    set values {}
    foreach line [split [benchkit::read_text $path] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc read_points {path} {
    set points {}
    foreach line [split [benchkit::read_text $path] \n] {
        if {[string match "point *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            dict set points [join [lrange $words 1 3] " "] [lrange $words 4 end]
        }
    }
    return $points
}

set sizing [read_sizing $sizing_out]
set points [read_points $sizing_out]
proc value {key} { dict get $::sizing $key }

# .param values and element lines of the schematic's subcircuit
proc schematic_params {} {
    set params {}
    foreach line [split [benchkit::read_text $::schematic] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set params $name $value
        }
    }
    return $params
}

proc elements {pattern} {
    lmap words [benchkit::subckt_lines $::schematic comparator] {
        if {![string match $pattern [lindex $words 0]]} { continue }
        set words
    }
}

# -----------------------------------------------------------------------------
# Schematic against sizing.out
# -----------------------------------------------------------------------------

test comparator-schematic-1 {every .param equals its sizing.out value} -body {
    set differ {}
    dict for {name number} [schematic_params] {
        set key ${name}_um
        if {![dict exists $sizing $key] || [value $key] != $number} {
            lappend differ $name
        }
    }
    list [dict size [schematic_params]] $differ
} -result {18 {}}

test comparator-schematic-2 {instance counts follow sizing.out} -body {
    list \
        [expr {[llength [elements xpa*]] == [value pair_fingers]}] \
        [expr {[llength [elements xpb*]] == [value pair_fingers]}] \
        [expr {[llength [elements xmt*]] == [value tail_units]}] \
        [expr {[llength [elements xrb*]] == [value rbias_segments]}] \
        [expr {[llength [elements xin*]] == [value input_fingers]}] \
        [expr {[llength [elements xip*]] == [value input_fingers]}]
} -result {1 1 1 1 1 1}

test comparator-schematic-3 {every element is a kit device} -body {
    lsort -unique [lmap words [benchkit::subckt_lines $schematic comparator] {
        if {[string match .* [lindex $words 0]]} { continue }
        set device [lsearch -inline -glob $words sky130_fd_pr__*]
        expr {[string match x* [lindex $words 0]] && $device ne "" ? "kit" : [lindex $words 0]}
    }]
} -result kit

test comparator-schematic-4 {the pair fingers take the pair's size and the lvt device} -body {
    lsort -unique [lmap words [elements xp*] {lrange $words 5 end}]
} -result {{sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}}}

# -----------------------------------------------------------------------------
# Checks, just past their limits
# -----------------------------------------------------------------------------

test comparator-headroom-1 {a tail Vds of 0.15 V passes} -body {
    sizing::assert_headroom 0.15
} -result 0.15

test comparator-headroom-2 {a tail Vds of 0.1499 V fails} -body {
    sizing::assert_headroom 0.1499
} -returnCodes error -result {the tail Vds is 0.1499 V at ss, 1.62 V, -40 degC, under 0.15 V}

test comparator-headroom-3 {a tail Vds that is no number fails} -body {
    sizing::assert_headroom nan
} -returnCodes error -result {the tail Vds 'nan' is not a number}

test comparator-budget-1 {a sigma just under the budget passes and just over it fails} -body {
    list [sizing::assert_budget sigma 5.4999 5.5] [catch {sizing::assert_budget sigma 5.5001 5.5} message] $message
} -result {5.4999 1 {sigma is 5.500 mV, over its budget of 5.50 mV}}

set saved_load $sizing::load

test comparator-load-1 {the narrowest load that keeps 0.15 V is chosen, in either order} -setup {
    dict set sizing::load widths {1.4 1.0 1.2}
} -cleanup {
    set sizing::load $saved_load
} -body {
    set records {}
    foreach {width vsd} {1.0 0.1499 1.0 0.30 1.2 0.15 1.2 0.40 1.4 0.2 1.4 0.5} {
        lappend records [dict create width $width vsd_pair $vsd]
    }
    list [lindex [sizing::choose_load $records] 0] [lindex [sizing::choose_load [lreverse $records]] 0]
} -result {1.2 1.2}

test comparator-load-2 {no load that keeps 0.15 V fails} -setup {
    dict set sizing::load widths {1.0 2.0}
} -cleanup {
    set sizing::load $saved_load
} -body {
    sizing::choose_load [list [dict create width 1.0 vsd_pair 0.1] [dict create width 2.0 vsd_pair 0.14]]
} -returnCodes error -result {no load width keeps the pair's Vsd at 0.15 V at every point}

test comparator-load-3 {a width without operating points fails} -setup {
    dict set sizing::load widths {1.0 2.0}
} -cleanup {
    set sizing::load $saved_load
} -body {
    sizing::choose_load [list [dict create width 2.0 vsd_pair 0.3]]
} -returnCodes error -result {no operating point of the load width 1.0}

# -----------------------------------------------------------------------------
# Mismatch from the kit
# -----------------------------------------------------------------------------

test comparator-mismatch-1 {a known A_VT of 20 mV um gives 10 mV at 4 by 1 um} -body {
    set crescent::kit_model_library [file join $cases comparator_kit_mismatch.lib.spice]
    format %.6f [sizing::vt_sigma pfet_01v8_lvt 4 1]
} -cleanup {
    set crescent::kit_model_library ""
} -result 0.010000

test comparator-mismatch-2 {a device without the mismatch term fails} -body {
    set crescent::kit_model_library [file join $cases comparator_kit_mismatch.lib.spice]
    sizing::vt_sigma nfet_01v8 4 1
} -cleanup {
    set crescent::kit_model_library ""
} -returnCodes error -match glob -result {*delvto does not hold the mismatch term*}

test comparator-mismatch-3 {a device with the term twice fails} -body {
    set crescent::kit_model_library [file join $cases comparator_kit_mismatch.lib.spice]
    sizing::vt_sigma pfet_01v8 4 1
} -cleanup {
    set crescent::kit_model_library ""
} -returnCodes error -match glob -result {*delvto does not hold the mismatch term*}

# The kit's values, typed from models_global.spice and models_fet.spice:
# A_VT of 10.89 mV um for pfet_01v8_lvt, and 3.356 mV um for nfet_01v8
# with its size factor on delvto.
proc nfet_factor {w l} {
    expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}
}

test comparator-mismatch-4 {the pair's printed sigma is 10.89 mV um over the root of its area} -body {
    set hand [expr {sqrt(2.0 / [value pair_fingers]) * 10.89 / sqrt([value pair_finger_um] * [value pair_length_um])}]
    expr {abs([value pair_dvt_mv] / $hand - 1) < 1e-3}
} -result 1

test comparator-mismatch-5 {the load's and the latch's printed sigma follow the nfet's size factor} -body {
    set w [value load_width_um]
    set l [value load_length_um]
    set load [expr {sqrt(2.0) * 3.356 * [nfet_factor $w $l] / sqrt($w * $l)}]
    set w [value input_finger_um]
    set l [value input_length_um]
    set latch [expr {sqrt(2.0 / [value input_fingers]) * 3.356 * [nfet_factor $w $l] / sqrt($w * $l)}]
    list [expr {abs([value load_dvt_mv] / $load - 1) < 1e-3}] [expr {abs([value latch_dvt_mv] / $latch - 1) < 1e-3}]
} -result {1 1}

# -----------------------------------------------------------------------------
# Prediction against a hand calculation from the printed values
# -----------------------------------------------------------------------------

test comparator-prediction-1 {each part is its pair referred as printed, and the total their RSS} -body {
    set load  [expr {[value load_dvt_mv] * [value load_ratio]}]
    set latch [expr {[value latch_dvt_mv] / [value preamp_gain]}]
    set total [expr {sqrt([value sigma_pair_mv] ** 2 + $load ** 2 + $latch ** 2)}]
    list [expr {abs($load - [value sigma_load_mv]) < 1e-3}] \
        [expr {abs($latch - [value sigma_latch_mv]) < 1e-3}] \
        [expr {abs($total - [value sigma_predicted_mv]) < 1e-3}] \
        [expr {[value sigma_predicted_mv] <= [value sigma_budget_mv]}]
} -result {1 1 1 1}

test comparator-prediction-2 {the load ratio is gm_load / gm_pair of the tt, 1.62 V point} -body {
    lassign [dict get $points "tt 1.62 27"] current vtail vsd vcm gm_pair gds_pair gm_load
    expr {abs($gm_load / $gm_pair - [value load_ratio]) < 1e-3}
} -result 1

# The gain of the differential op against gm_pair / (gm_load + gds_load +
# gds_pair) at every point: a second calculation of the same figure.
test comparator-prediction-3 {the preamp gain agrees with its small-signal value within 3 %} -body {
    set worst 0.0
    dict for {point values} $points {
        lassign $values current vtail vsd vcm gm_pair gds_pair gm_load gds_load gain
        set small [expr {$gm_pair / ($gm_load + $gds_load + $gds_pair)}]
        set worst [expr {max($worst, abs($gain / $small - 1))}]
    }
    list [dict size $points] [expr {$worst < 0.03}]
} -result {11 1}

test comparator-prediction-4 {the headroom printed is the ss, -40 degC point's, and holds} -body {
    set cold [lindex [dict get $points "ss 1.62 -40"] 1]
    list [expr {$cold == [value tail_vds_cold]}] [expr {[value tail_vds_cold] >= [value tail_vds_min]}]
} -result {1 1}

# -----------------------------------------------------------------------------
# Regeneration
# -----------------------------------------------------------------------------

test comparator-sizing-run-1 {a fresh run of the sizing writes the committed sizing.out} -body {
    close [file tempfile fresh]
    exec [info nameofexecutable] [file join $root comparator strongarm sizing.tcl] $fresh
    set same [expr {[benchkit::read_text $fresh] eq [benchkit::read_text $sizing_out]}]
    file delete $fresh
    set same
} -result 1

cleanupTests
