# =============================================================================
# spiral_model.test        spiral pi model, search and subcircuit
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent_models

set cases [file join $root tests cases]

set small  {turns 2 diameter 160 width 10 spacing 2}
set medium {turns 3 diameter 250 width 10 spacing 2}
set large  {turns 4 diameter 230 width 8 spacing 2}
set review {turns 3 diameter 200 width 10 spacing 2}

proc use_library {name} {
    set crescent::kit_model_library [file join $::cases $name]
}

proc use_techfile {name} {
    set crescent::spiral_techfile [file join $::cases $name]
}

proc use_kit {} {
    set crescent::kit_model_library ""
    set crescent::spiral_techfile ""
}

proc close_to {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

proc model {parameters args} {
    return [crescent::spiral_model $parameters {*}$args]
}

# -----------------------------------------------------------------------------
# Inductance against modified Wheeler
# -----------------------------------------------------------------------------
# Modified Wheeler for an octagon (Mohan, Hershenson, Boyd and Lee, 1999):
#   L = K1 mu0 n^2 d_avg / (1 + K2 rho), K1 = 2.25, K2 = 3.55,
# computed here apart from the library.

proc wheeler {parameters k1 k2} {
    dict with parameters {}
    set inner   [expr {$diameter - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
    set average [expr {($diameter + $inner) / 2.0 * 1e-6}]
    set rho     [expr {($diameter - $inner) / double($diameter + $inner)}]
    set mu0     [expr {4e-7 * acos(-1)}]
    return [expr {$k1 * $mu0 * $turns * $turns * $average / (1 + $k2 * $rho)}]
}

proc wheeler_compare {parameters k1 k2} {
    set modelled [crescent::spiral_inductance $parameters]
    if {abs($modelled / [wheeler $parameters $k1 $k2] - 1.0) <= 0.15} {
        return pass
    }
    return fail
}

test spiral-model-l-1 {current sheet at 3 turns, 200 um, w 10 um, s 2 um} {
    format %.3g [dict get [model $review] l]
} 2.43e-09

test spiral-model-l-2 {modified Wheeler agrees at the three cells} {
    lmap cell [list $small $medium $large] {wheeler_compare $cell 2.25 3.55}
} {pass pass pass}

test spiral-model-l-3 {the swapped coefficient pair fails the comparison} {
    wheeler_compare $review 3.55 2.25
} fail

test spiral-model-l-4 {the square pair of the first plan fails the comparison} {
    list [format %.3g [wheeler $review 3.34 2.45]] [wheeler_compare $review 3.34 2.45]
} {4.18e-09 fail}

# -----------------------------------------------------------------------------
# Series resistance
# -----------------------------------------------------------------------------
# The tt section of the kit's combined library includes
# continuous/parameters_res_nom.spice with
#   sw_sky130_fd_pr__res_generic_m5_rs = 0.0275 ohm/sq,
# which ngspice applies at its TNOM of 27 degC.

test spiral-model-r-1 {winding R is body length times sheet R over width} {
    set shape [crescent::spiral_check $review]
    set length [dict get [crescent::spiral_geometry $shape] body_length]
    set computed [expr {$length * 0.0275 / 10.0}]
    set modelled [dict get [model $review] r_winding]
    list [close_to $modelled $computed 0.02] [close_to [expr {2 * $modelled}] $computed 0.5]
} {1 0}

test spiral-model-r-2 {total R is the sum of its parts} {
    set figures [model $medium]
    set sum [expr {[dict get $figures r_winding] + [dict get $figures r_underpass] + [dict get $figures r_via]}]
    close_to [dict get $figures r_series] $sum 1e-12
} 1

test spiral-model-r-3 {the rm5 part is the winding R at the rm5 length} {
    set figures [model $medium]
    close_to [dict get $figures r_rm5] \
        [expr {[dict get $figures r_winding] * [dict get $figures rm5_length] / [dict get $figures winding_length]}] 1e-12
} 1

# continuous/parameters_res_high.spice: rsh 0.0275 + 0.0045, sw_m5_dw -1.7e-07
# continuous/parameters_res_low.spice:  rsh 0.0275 - 0.0055, sw_m5_dw +1.7e-07
# continuous/models_resistors.spice:    m5_dw -0.09u, dw = -sw_m5_dw/2 - m5_dw/2
test spiral-model-r-4 {res corners move rsh and dw} {
    set width 10.0
    set typical [dict get [model $review 27 tt] r_winding]
    set high    [dict get [model $review 27 hh] r_winding]
    set low     [dict get [model $review 27 ll] r_winding]
    set expected_high [expr {0.032 / ($width - 0.26) / (0.0275 / ($width - 0.09))}]
    set expected_low  [expr {0.022 / ($width + 0.08) / (0.0275 / ($width - 0.09))}]
    list [close_to [expr {$high / $typical}] $expected_high 1e-9] \
        [close_to [expr {$low / $typical}] $expected_low 1e-9]
} {1 1}

test spiral-model-r-5 {a section that the library lacks fails} -body {
    model $review 27 nokit
} -returnCodes error -match glob -result {*no section '.lib nokit'*}

test spiral-model-r-6 {a temperature that is not a number fails} -body {
    model $review hot
} -returnCodes error -match glob -result {*temperature 'hot' is not a temperature*}

# One deck holds a lone res_generic_m5 at the winding's w and l, at the
# deck temperature and at 85 degC, and the model subcircuit driven from A
# with B and SUB at ground, whose DC R is the whole series R.
proc ngspice_resistance {parameters section temp} {
    close [file tempfile scratch]
    file delete $scratch
    file mkdir $scratch
    set figures [model $parameters]
    set width  [dict get $figures winding_width]
    set length [dict get $figures winding_length]
    set deck [file join $scratch spiral.spice]
    set channel [open $deck w]
    puts $channel "* spiral model resistance check"
    puts $channel ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $section"
    puts $channel ".temp $temp"
    puts $channel [crescent::spiral_subckt spiral_check $parameters]
    puts $channel "rcold a 0 sky130_fd_pr__res_generic_m5 w=$width l=$length"
    puts $channel "rhot  b 0 sky130_fd_pr__res_generic_m5 w=$width l=$length temp=85"
    puts $channel "xspiral c 0 0 spiral_check"
    puts $channel "va a 0 dc 1"
    puts $channel "vb b 0 dc 1"
    puts $channel "ic 0 c dc 1m"
    puts $channel ".control"
    puts $channel "set numdgt=12"
    puts $channel "op"
    puts $channel "let r_cold = -1 / i(va)"
    puts $channel "let r_hot = -1 / i(vb)"
    puts $channel "let r_series = v(c) / 1m"
    puts $channel "print r_cold r_hot r_series"
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set channel [open [file join $scratch .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    file delete -force $scratch
    if {$status} {
        error "ngspice failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: $line"
        }
    }
    set result {}
    foreach name {r_cold r_hot r_series} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output: $output"
        }
        dict set result $name $value
    }
    return $result
}

test spiral-model-r-7 {winding and series R match ngspice with the kit models} -body {
    set simulated [ngspice_resistance $review tt 27]
    set cold [model $review 27]
    set hot  [model $review 85]
    list [close_to [dict get $simulated r_cold] [dict get $cold r_winding] 1e-6] \
        [close_to [dict get $simulated r_hot] [dict get $hot r_winding] 1e-6] \
        [close_to [dict get $simulated r_series] [dict get $cold r_series] 1e-5]
} -result {1 1 1}

test spiral-model-r-8 {series R matches ngspice at the high res corner and -40 degC} -body {
    set simulated [ngspice_resistance $large hh -40]
    set cold [model $large -40 hh]
    set hot  [model $large 85 hh]
    list [close_to [dict get $simulated r_cold] [dict get $cold r_winding] 1e-6] \
        [close_to [dict get $simulated r_hot] [dict get $hot r_winding] 1e-6] \
        [close_to [dict get $simulated r_series] [dict get $cold r_series] 1e-5]
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------
# Extract style ngspice of the kit's sky130A.tech, default variant:
#   defaultareacap     allm5 metal5 6.32 aF/um^2
#   defaultperimeter   allm5 metal5 38.85 aF/um
#   defaultoverlap     allm5 metal5 allm4 metal4 68.33 aF/um^2
#   defaultsideoverlap allm5 metal5 allm4 metal4 82.82 aF/um
#   defaultsideoverlap allm4 metal4 allm5 metal5 46.98 aF/um
# A mitred track of width w has the area w L and the edge length 2 L + 2 w
# for a centre line L. Each terminal square takes w^2 and 3 w of edge, and
# each of the n - 1 turns over the underpass w^2 and 2 w.

proc shunt_computed {parameters area_cap edge_cap} {
    set shape [crescent::spiral_check $parameters]
    set length [dict get [crescent::spiral_geometry $shape] length]
    set turns [dict get $shape turns]
    set width [dict get $shape width]
    set area [expr {$width * $length - ($turns + 1) * $width * $width}]
    set edge [expr {2 * $length - 4 * $width - 2 * ($turns - 1) * $width}]
    return [expr {($area_cap * $area + $edge_cap * $edge) * 1e-18}]
}

proc overlap_computed {parameters area_cap over_cap under_cap} {
    set turns [dict get $parameters turns]
    set width [dict get $parameters width]
    return [expr {($turns - 1) * ($area_cap * $width * $width
        + 2 * $width * $over_cap + 2 * $width * $under_cap) * 1e-18}]
}

test spiral-model-c-1 {shunt C against the tech file coefficients} {
    lmap cell [list $review $large] {
        close_to [dict get [model $cell] c_shunt] [shunt_computed $cell 6.32 38.85] 1e-3
    }
} {1 1}

test spiral-model-c-2 {overlap C against the tech file coefficients} {
    lmap cell [list $review $large] {
        close_to [dict get [model $cell] c_overlap] [overlap_computed $cell 68.33 82.82 46.98] 1e-9
    }
} {1 1}

test spiral-model-c-3 {shunt C is split half to each terminal} {
    set figures [model $medium]
    list [close_to [dict get $figures c_a] [expr {[dict get $figures c_shunt] / 2}] 1e-12] \
        [close_to [dict get $figures c_b] [dict get $figures c_a] 1e-12]
} {1 1}

test spiral-model-estimate-1 {SRF and Q estimates from the model figures} {
    set figures [model $medium]
    dict with figures {}
    set pi [expr {acos(-1)}]
    list [close_to $c_srf [expr {$c_overlap + $c_shunt / 2}] 1e-12] \
        [close_to $srf [expr {1 / (2 * $pi * sqrt($l * $c_srf))}] 1e-12] \
        [close_to $q [expr {2 * $pi * 2.44e9 * $l / $r_series}] 1e-12]
} {1 1 1}

# -----------------------------------------------------------------------------
# Coefficient sources
# -----------------------------------------------------------------------------
# spiral_model_good.lib.spice: rsh 0.05, dw = 0.2u / 2 = 0.1 um, tc1 2e-3 on
# met5; rsh 0.1, dw 0, tc1 3e-3 on met4; 1 ohm a via4 cut.
# spiral_tech_good.tech: 10 aF/um^2, 20 aF/um, overlap 50, 30 and 40, and
# 1 um cuts at 1 um space with a 0.2 um border, so 5 by 5 cuts in the
# 9.76 um via4 area of a 10 um wide pad.

test spiral-model-source-1 {resistor coefficients come from the library that is named} -setup {
    use_library spiral_model_good.lib.spice
} -body {
    set shape [crescent::spiral_check $review]
    set body [dict get [crescent::spiral_geometry $shape] body_length]
    set figures [model $review 77]
    list [close_to [dict get $figures r_winding] [expr {0.05 * $body / 9.8 * 1.1}] 1e-9] \
        [close_to [dict get $figures r_underpass] [expr {0.1 * 56.0 / 10.0 * 1.15}] 1e-9] \
        [dict get $figures via_cuts] [close_to [dict get $figures r_via] [expr {1.0 / 36}] 1e-9]
} -cleanup use_kit -result {1 1 36 1}

test spiral-model-source-2 {capacitance coefficients come from the tech file that is named} -setup {
    use_techfile spiral_tech_good.tech
} -body {
    set figures [model $review]
    list [close_to [dict get $figures c_shunt] [shunt_computed $review 10.0 20.0] 1e-3] \
        [close_to [dict get $figures c_overlap] [overlap_computed $review 50.0 30.0 40.0] 1e-9] \
        [dict get $figures via_cuts]
} -cleanup use_kit -result {1 1 25}

test spiral-model-source-3 {a garbled sheet resistance fails} -setup {
    use_library spiral_model_garbled.lib.spice
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*res_generic_m5 rsh*cannot be evaluated*}

test spiral-model-source-4 {a library without the met5 model fails} -setup {
    use_library spiral_model_no_m5.lib.spice
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*expected one .model sky130_fd_pr__res_generic_m5*found 0*}

test spiral-model-source-5 {a model parameter that the model cannot apply fails} -setup {
    use_library spiral_model_tce.lib.spice
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*has 'tce', which the spiral model does not apply*}

test spiral-model-source-6 {a library without an instance scale fails} -setup {
    use_library spiral_model_no_scale.lib.spice
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*no '.option scale'*}

test spiral-model-source-7 {a missing included file fails} -setup {
    use_library spiral_model_good.lib.spice
} -body {
    model $review 27 ss
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the kit model file*}

test spiral-model-source-8 {a missing model library fails} -setup {
    use_library spiral_model_no_such_file.lib.spice
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the kit model file*}

test spiral-model-source-9 {a garbled tech file coefficient fails} -setup {
    use_techfile spiral_tech_garbled.tech
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*defaultareacap allm5 metal5*'1o.0' is not a plausible positive number*}

test spiral-model-source-10 {a tech file without the met5 perimeter coefficient fails} -setup {
    use_techfile spiral_tech_no_perimeter.tech
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*expected one 'defaultperimeter allm5 metal5'*found 0*}

test spiral-model-source-11 {a tech file extract style without units fails} -setup {
    use_techfile spiral_tech_no_units.tech
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*does not state 'units microns'*}

test spiral-model-source-12 {a missing tech file fails} -setup {
    use_techfile spiral_tech_no_such_file.tech
} -body {
    model $review
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the Magic tech file*}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

set search {widths {6 10} spacings {2.0} max_turns 4}

# The largest L that the search space reaches at the bound, from the model.
proc reach {bound} {
    set best 0.0
    for {set turns 1} {$turns <= 4} {incr turns} {
        foreach width {6 10} {
            set shape [list turns $turns diameter $bound width $width spacing 2.0]
            if {[catch {crescent::spiral_check $shape}]} { continue }
            set best [expr {max($best, [crescent::spiral_inductance $shape])}]
        }
    }
    return $best
}

test spiral-model-for-1 {a target just inside reach is found within tolerance} {
    set target [expr {0.995 * [reach 150]}]
    set found [crescent::spiral_for $target 150 $search]
    crescent::spiral_check $found
    set inductance [crescent::spiral_inductance $found]
    list [expr {abs($inductance / $target - 1) <= 0.01}] [expr {[dict get $found diameter] <= 150}]
} {1 1}

test spiral-model-for-2 {a target out of reach for the bound fails} -body {
    crescent::spiral_for [expr {1.02 * [reach 150]}] 150 $search
} -returnCodes error -match glob -result {*no spiral within 1 % of * nH fits a 150 um diameter*}

test spiral-model-for-3 {a non-numeric target fails} -body {
    crescent::spiral_for 5nH 250
} -returnCodes error -match glob -result {*target '5nH' is not an inductance in H*}

test spiral-model-for-4 {an unknown option fails} -body {
    crescent::spiral_for 5e-9 250 {nokit 1}
} -returnCodes error -match glob -result {*spiral_for has no option 'nokit'*}

test spiral-model-for-5 {a width under the met5 minimum fails} -body {
    crescent::spiral_for 5e-9 250 {widths {1.5}}
} -returnCodes error -match glob -result {*width = 1.5 is under its minimum 1.6*}

test spiral-model-for-6 {the search prefers the higher Q} {
    set found [crescent::spiral_for 3.5e-9 260 $search]
    set chosen [dict get [model $found] q]
    set other [dict get [model [crescent::spiral_for 3.5e-9 260 {widths {6} spacings {2.0} max_turns 4}]] q]
    expr {$chosen >= $other}
} 1

# -----------------------------------------------------------------------------
# Subcircuit
# -----------------------------------------------------------------------------

proc element {text name} {
    if {![regexp -line "^$name\\s+(.*)\$" $text -> rest]} {
        error "no element $name in: $text"
    }
    return [regexp -all -inline {\S+} $rest]
}

test spiral-model-subckt-1 {header, ports and comments} {
    set text [crescent::spiral_subckt ld $medium]
    list [regexp -line {^\.subckt ld A B SUB$} $text] \
        [regexp -line {^\*.*ignores substrate loss and skin effect} $text] \
        [regexp -line {^\*.*no inductor model.*ideal} $text] \
        [regexp -line {^\.ends ld$} $text]
} {1 1 1 1}

test spiral-model-subckt-2 {kit devices at the model's sizes} {
    set text [crescent::spiral_subckt ld $medium]
    set figures [model $medium]
    set winding [element $text R1]
    set via     [element $text R2]
    set under   [element $text R3]
    list [lrange $winding 0 2] \
        [close_to [string range [lindex $winding 3] 2 end] [dict get $figures winding_width] 1e-6] \
        [close_to [string range [lindex $winding 4] 2 end] [dict get $figures winding_length] 1e-6] \
        [lrange $via 0 3] [lrange $under 0 2] \
        [close_to [string range [lindex $under 4] 2 end] [dict get $figures underpass_length] 1e-6]
} {{n1 n2 sky130_fd_pr__res_generic_m5} 1 1 {n2 n3 mrcvia4 m=36} {n3 B sky130_fd_pr__res_generic_m4} 1}

test spiral-model-subckt-3 {inductance and capacitances match the model} {
    set text [crescent::spiral_subckt ld $medium]
    set figures [model $medium]
    list [lrange [element $text L1] 0 1] [close_to [lindex [element $text L1] 2] [dict get $figures l] 1e-6] \
        [lrange [element $text C1] 0 1] [close_to [lindex [element $text C1] 2] [dict get $figures c_a] 1e-6] \
        [lrange [element $text C2] 0 1] [close_to [lindex [element $text C2] 2] [dict get $figures c_b] 1e-6] \
        [lrange [element $text C3] 0 1] [close_to [lindex [element $text C3] 2] [dict get $figures c_overlap] 1e-6]
} {{A n1} 1 {A SUB} 1 {B SUB} 1 {A B} 1}

test spiral-model-subckt-4 {a subcircuit name that is not a word fails} -body {
    crescent::spiral_subckt {l d} $medium
} -returnCodes error -match glob -result {*is not a subcircuit name*}

test spiral-for-turns-5 {the search may go up to the primitive's five turns} -body {
    dict get [crescent::spiral_for 5.5e-9 240 {widths {10} max_turns 5}] turns
} -result 5

test spiral-for-turns-6 {a search past the primitive's turn bound fails by name} -body {
    crescent::spiral_for 5.5e-9 240 {widths {10} max_turns 6}
} -returnCodes error -match glob -result {*spiral_for parameter max_turns = 6 is over its maximum 5*}

cleanupTests
