# =============================================================================
# xres_model.test          serpentine resistance model and search
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent_models

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc use_library {name} {
    set crescent::kit_model_library [case $name]
}

proc use_kit {} {
    set crescent::kit_model_library ""
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# -----------------------------------------------------------------------------
# Resistance model against the kit values
# -----------------------------------------------------------------------------
# The tt section of the kit's combined sky130.lib.spice includes
# continuous/parameters_res_nom.spice with
#   sw_sky130_fd_pr__res_xhigh_po_rs = 2000 ohm/sq, sw_poly_head_res = 1,
#   sw_rl1 = 12.3 ohm/sq, sw_rl1_dw = 0,
# continuous/parameters_fet_tt.spice with sw_polycd = 0, and
# continuous/models_resistors.spice, whose sky130_fd_pr__res_xhigh_po has
#   leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd,
#   wc = weff - 0.0672 max(0.69 - w, 0),
#   rbody0 = rs leff / wc, rhead0 = 188.2 / (wc + 1.41),
#   two heads with tc1 = -4.3e-4, tc2 = -1.3e-5 about tnom = 25,
# and whose li model has dw = -sw_rl1_dw/2 - li_dw/2 with li_dw = 0.017 um.
# At w = 0.35, l = 5, three segments and 27 degC:

proc kit_calculation {} {
    set wc    [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set body  [expr {2000.0 * (5 - 0.0592) / $wc}]
    set head  [expr {188.2 / ($wc + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
    set joint [expr {12.3 * 0.48 / (2.16 + 0.017)}]
    return [expr {3 * ($body + 2 * $head) + 2 * $joint}]
}

test xres-model-1 {model against the kit values, tight enough to catch a factor of 2} -setup use_kit -body {
    set modelled [crescent::xres_serpentine_resistance {width 0.35 length 5 segments 3}]
    set computed [kit_calculation]
    list [close_to $modelled $computed 1e-9] [close_to [expr {2 * $modelled}] $computed 0.5] \
        [close_to [expr {$modelled / 2}] $computed 0.5]
} -result {1 0 0}

test xres-model-2 {kit coefficients read at run time} -setup use_kit -body {
    set coefficients [crescent::xres_coefficients res_xhigh_po 0.69]
    lmap key {rs head head_factor dl dw polycd kc wk wh} {dict get $coefficients $key}
} -result {2000.0 188.2 1.0 0.0592 0.056 0.0 0.0672 0.69 1.41}

test xres-model-3 {the li joints are stated apart} -setup use_kit -body {
    set figures [crescent::xres_serpentine_figures {width 0.69 length 2.115 segments 3}]
    list [format %.3f [dict get $figures r_joint]] \
        [close_to [dict get $figures r_total] \
            [expr {[dict get $figures r_devices] + 2 * [dict get $figures r_joint]}] 1e-12]
} -result {2.712 1}

test xres-model-4 {a temperature that is not a number fails} -setup use_kit -body {
    crescent::xres_serpentine_resistance {} hot
} -returnCodes error -match glob -result {*temperature 'hot' is not a temperature*}

test xres-model-5 {a section that the library lacks fails} -setup use_kit -body {
    crescent::xres_serpentine_resistance {} 27 nokit
} -returnCodes error -match glob -result {*no section '.lib nokit'*}

# One deck holds the test instance as three kit devices in series and one
# 0.35 um device, each driven by a small current to stay at zero bias, and
# is solved at 27, 85 and -40 degC. The model's device part must match.
proc ngspice_resistance {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set directory [file join $::scratch model]
    file mkdir $directory
    set deck [file join $directory xres.spice]
    set channel [open $deck w]
    puts $channel "* res_xhigh_po model check"
    puts $channel ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
    puts $channel "x1 a  a1 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115"
    puts $channel "x2 a1 a2 0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115"
    puts $channel "x3 a2 0  0 sky130_fd_pr__res_xhigh_po_0p69 l=2.115"
    puts $channel "x4 b  0  0 sky130_fd_pr__res_xhigh_po_0p35 l=5"
    puts $channel "ia 0 a dc 1e-8"
    puts $channel "ib 0 b dc 1e-8"
    puts $channel ".control"
    puts $channel "set numdgt=12"
    foreach temp {27 85 -40} {
        set tag [string map {- m} $temp]
        puts $channel "option temp=$temp"
        puts $channel "op"
        puts $channel "let ra_$tag = v(a) / 1e-8"
        puts $channel "let rb_$tag = v(b) / 1e-8"
        puts $channel "print ra_$tag rb_$tag"
    }
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: $line"
        }
    }
    set result {}
    foreach temp {27 85 m40} {
        foreach name [list ra_$temp rb_$temp] {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                error "no $name in the ngspice output: $output"
            }
            dict set result $name $value
        }
    }
    return $result
}

test xres-model-6 {device part matches one ngspice run of the kit devices} -setup use_kit -body {
    set simulated [ngspice_resistance]
    set result {}
    foreach temp {27 85 -40} {
        set tag [string map {- m} $temp]
        set a [dict get [crescent::xres_serpentine_figures {width 0.69 length 2.115 segments 3} $temp] r_devices]
        set b [dict get [crescent::xres_serpentine_figures {width 0.35 length 5 segments 1} $temp] r_devices]
        lappend result [close_to [dict get $simulated ra_$tag] $a 1e-6] \
            [close_to [dict get $simulated rb_$tag] $b 1e-6]
    }
    set result
} -result {1 1 1 1 1 1}

# -----------------------------------------------------------------------------
# Model library path
# -----------------------------------------------------------------------------
# The known library gives rs = 1000 ohm/sq, a head factor of 1.2, leff =
# l - 0.1, weff = w - 0.05, rhead0 = 100 / (weff + 1.0) with a head tc1 of
# 1e-3 about 25 degC, and li at 10 ohm/sq with dw = 0. At w = 0.69, l = 10,
# two segments and 35 degC:
#   body  1000 x 9.9 / 0.64             = 15468.75
#   head  100 / 1.64 x 1.2 x 1.01       = 73.902439
#   joint 10 x 0.48 / 2.16              = 2.222222
#   total 2 (15468.75 + 2 x 73.902439) + 2.222222 = 31235.332
# The body's tc1 is not applied, as in ngspice.

test xres-library-1 {coefficients come from the library that is named} -setup {
    use_library xres_serpentine_model_good.lib.spice
} -body {
    set modelled [crescent::xres_serpentine_resistance {width 0.69 length 10 segments 2} 35]
    close_to $modelled 31235.33198 1e-8
} -cleanup use_kit -result 1

test xres-library-2 {a missing model file fails} -setup {
    use_library xres_serpentine_model_no_such_file.lib.spice
} -body {
    crescent::xres_serpentine_resistance {}
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the kit model file*}

test xres-library-3 {a missing included file fails} -setup {
    use_library xres_serpentine_model_good.lib.spice
} -body {
    crescent::xres_serpentine_resistance {} 27 ss
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the kit model file*missing_on_purpose*}

test xres-library-4 {a garbled sheet resistance fails} -setup {
    use_library xres_serpentine_model_garbled.lib.spice
} -body {
    crescent::xres_serpentine_resistance {}
} -cleanup use_kit -returnCodes error -match glob -result {*sw_sky130_fd_pr__res_xhigh_po_rs*cannot be evaluated*}

test xres-library-5 {a device of another form fails} -setup {
    use_library xres_serpentine_model_form.lib.spice
} -body {
    crescent::xres_serpentine_resistance {}
} -cleanup use_kit -returnCodes error -match glob -result {*does not have the expected form*}

test xres-library-6 {a sized device at the wrong width fails} -setup {
    use_library xres_serpentine_model_good.lib.spice
} -body {
    crescent::xres_serpentine_resistance {width 0.35}
} -cleanup use_kit -returnCodes error -match glob -result {*does not place sky130_fd_pr__res_xhigh_po at w = 0.35*}

test xres-library-7 {a library without the device fails} -setup {
    use_library xres_serpentine_model_no_device.lib.spice
} -body {
    crescent::xres_serpentine_resistance {}
} -cleanup use_kit -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__res_xhigh_po_0p69*}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
# The reach runs from one segment at the minimum length to max_segments
# segments at max_length, each end widened by the 1 % tolerance.

test xres-for-1 {20 kohm at 0.69 um gives the test instance} -setup use_kit -body {
    set parameters [crescent::xres_serpentine_for 20000 0.69]
    list [crescent::xres_serpentine_name $parameters] \
        [close_to [crescent::xres_serpentine_resistance $parameters] 20000 0.01]
} -result {crescent_xres_w0p69_l2p115_n3 1}

test xres-for-2 {just inside the low end of the reach} -setup use_kit -body {
    set lowest [crescent::xres_serpentine_resistance {width 0.69 length 0.51 segments 1}]
    set parameters [crescent::xres_serpentine_for [expr {$lowest * 0.995}] 0.69]
    lmap key {length segments} {dict get $parameters $key}
} -result {0.51 1}

test xres-for-3 {just outside the low end of the reach} -setup use_kit -body {
    set lowest [crescent::xres_serpentine_resistance {width 0.69 length 0.51 segments 1}]
    crescent::xres_serpentine_for [expr {$lowest * 0.985}] 0.69
} -returnCodes error -match glob -result {*no res_xhigh_po serpentine within 1 % of*}

test xres-for-4 {just inside the high end of the reach} -setup use_kit -body {
    set highest [crescent::xres_serpentine_resistance {width 0.69 length 20 segments 4}]
    set parameters [crescent::xres_serpentine_for [expr {$highest * 1.005}] 0.69 \
        {max_segments 4 max_length 20}]
    lmap key {length segments} {dict get $parameters $key}
} -result {20 4}

test xres-for-5 {just outside the high end of the reach} -setup use_kit -body {
    set highest [crescent::xres_serpentine_resistance {width 0.69 length 20 segments 4}]
    crescent::xres_serpentine_for [expr {$highest * 1.015}] 0.69 {max_segments 4 max_length 20}
} -returnCodes error -match glob -result {*no res_xhigh_po serpentine within 1 % of*1 to 4 segments of 0.51 to 20 um*}

test xres-for-6 {a width that is not a kit width fails} -body {
    crescent::xres_serpentine_for 20000 0.7
} -returnCodes error -match glob -result {*width = 0.7 is not a kit width*}

test xres-for-7 {a target that is not a resistance fails} -body {
    crescent::xres_serpentine_for -5 0.69
} -returnCodes error -match glob -result {*target '-5' is not a resistance*}

file delete -force $scratch
cleanupTests
