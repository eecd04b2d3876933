# =============================================================================
# sizing.tcl               hand sizing of the StrongARM comparator
# =============================================================================
# Usage, from the repository root:  tclsh comparator/strongarm/sizing.tcl [OUTPUT]
# It writes comparator/strongarm/sizing.out unless another output is named.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root primitives benches common.tcl]

namespace eval sizing {
    variable root $::root

    # offset budget in mV: RSS sigma, nominal, and the preamp pair's share
    variable sigma_budget   5.5
    variable nominal_budget 1.5
    variable pair_budget    3.0

    # least tail Vds at ss, 1.62 V, -40 degC, and least Vsd of the pair at
    # every point of the load choice (4 kT/q keeps a weakly inverted device
    # saturated, and the rest is margin)
    variable headroom_min   0.15
    variable pair_vsd_min   0.15

    # preamp input pair, one diff_pair of four fingers a device (the most
    # that its tap reach allows at L = 1 um)
    variable pair   {device pfet_01v8_lvt finger 16 length 1 fingers 4}

    # bias diode and tail of the same unit, the tail two units
    variable bias   {device pfet_01v8_lvt finger 4 length 1 tail_units 2 current 7e-6}
    variable rbias  {width 0.69 segments 4}

    # NMOS diode loads: the narrowest of these widths that keeps the pair
    # saturated at every point is taken
    variable load   {device nfet_01v8 length 4 widths {1.0 1.2 1.4 1.6 2.0}}

    # latch input pair, the only latch pair whose offset the sizing predicts.
    # At L = 0.5 um the decision time at ss, 1.62 V was 0.955 ns against the
    # stretch row's 1 ns; L = 0.3 um gives 0.70 ns for about 0.6 mV more
    # sigma.
    variable latch  {device nfet_01v8 finger 2 length 0.3 fingers 2}

    # The rest of the latch and the output latch, in um. The clock device
    # and the NOR gates were doubled from 4 um and 2 / 0.5 um for the same
    # decision time.
    variable logic {
        clock_width   8
        cross_width   2
        cross_length  0.3
        reset_width   1
        logic_length  0.15
        buffer_nwidth 0.5
        buffer_pwidth 1
        nor_nwidth    1
        nor_pwidth    4
    }

    variable vcm    0.7
    variable delta  1e-3

    # points: process, supply, temperature. The first nine are the
    # binding points, tt at 1.62 V is the Monte Carlo point, ss at -40 degC
    # holds the headroom assertion, and ff at 85 degC is the hot crossing,
    # where the diode loads come closest to the pair's source.
    variable points {
        tt 1.62 27   tt 1.80 27   tt 1.98 27
        ss 1.62 27   ss 1.80 27   ss 1.98 27
        ff 1.62 27   ff 1.80 27   ff 1.98 27
        ss 1.62 -40
        ff 1.62 85
    }
    variable monte_carlo {tt 1.62 27}
    variable headroom_point {ss 1.62 -40}

    # resistor and capacitor corners of each process, as signoff sets them
    variable rescap {tt typical ss high ff low}
}

# -----------------------------------------------------------------------------
# Mismatch from the kit
# -----------------------------------------------------------------------------

# Threshold sigma (V) of one finger of w by l um, from the kit's delvto of
# the device at the Monte Carlo section. The mismatch term must be the kit's
# A_VT term with AGAUSS(0,1.0,1), so delvto is evaluated at AGAUSS = 1 and
# at 0 and the difference is one sigma. nfet_01v8 scales its whole delvto,
# mismatch included, by a size factor that this takes in.
proc sizing::vt_sigma {device w l {section tt_mm}} {
    set model [dict get [crescent::tech::device $device] model]
    set library [crescent::kit_model_section $section]
    lassign [crescent::kit_model_subckt $library $model] body path
    set text [string tolower [regsub -all {\n\+} $body " "]]

    set expressions {}
    foreach name {delvto swx_vth} {
        set found [regexp -all -inline "\\m$name\\s*=\\s*\\{(\[^\}\]*)\\}" $text]
        if {[llength $found] > 2} {
            error "$model in $path defines $name [expr {[llength $found] / 2}] times"
        }
        if {[llength $found] == 2} {
            dict set expressions $name [string map {" " ""} [lindex $found 1]]
        }
    }
    if {![dict exists $expressions delvto]} {
        error "$model in $path has no delvto"
    }
    set expression [dict get $expressions delvto]
    if {[dict exists $expressions swx_vth]} {
        regsub -all {\mswx_vth\M} $expression "([dict get $expressions swx_vth])" expression
    }

    set term "sw_mm_vth0_[string tolower $model]*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)"
    set count [llength [regexp -all -inline -indices [regsub -all {[][\\.*()+?^$]} $term {\\&}] $expression]]
    if {$count != 1 || [regexp -all {agauss} $expression] != 1} {
        error "$model in $path: delvto does not hold the mismatch term '$term' exactly once"
    }

    set values {}
    foreach draw {1.0 0.0} {
        set sized [string map [list agauss(0,1.0,1) ($draw)] $expression]
        regsub -all {\mmult\M} $sized 1 sized
        regsub -all {\ml\M} $sized $l sized
        regsub -all {\mw\M} $sized $w sized
        lappend values [crescent::kit_model_value $library $sized "delvto of $model"]
    }
    set sigma [expr {[lindex $values 0] - [lindex $values 1]}]
    if {!($sigma > 0)} {
        error "$model: the mismatch term gives sigma = $sigma V at w = $w, l = $l"
    }
    return $sigma
}

# Sigma (V) of the threshold difference of a matched pair of devices of
# fingers by w by l um, each finger drawing its own mismatch.
proc sizing::pair_sigma {device w l fingers} {
    return [expr {sqrt(2.0 / $fingers) * [vt_sigma $device $w $l]}]
}

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

proc sizing::assert_headroom {vds} {
    variable headroom_min
    if {![string is double -strict $vds] || $vds != $vds} {
        error "the tail Vds '$vds' is not a number"
    }
    if {$vds < $headroom_min} {
        error [format "the tail Vds is %.4f V at ss, 1.62 V, -40 degC, under %.2f V" $vds $headroom_min]
    }
    return $vds
}

proc sizing::assert_budget {name value limit} {
    if {![string is double -strict $value] || $value != $value} {
        error "$name '$value' is not a number"
    }
    if {$value > $limit} {
        error [format "%s is %.3f mV, over its budget of %.2f mV" $name $value $limit]
    }
    return $value
}

# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

# The model includes of one corner, in the order signoff writes them.
proc sizing::header {process {mismatch 0}} {
    variable rescap
    set corner [dict get $rescap $process]
    set rc [expr {$corner eq "typical" ? "typical" : $corner}]
    set nominal [expr {$corner eq "typical" ? "nom" : $corner}]
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach name [list parameters_fet_$process parameters_res_$nominal parameters_cap_$nominal \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include \"[file join $base continuous $name.spice]\""
    }
    lappend lines ".include \"[file join $base corners $process.spice]\""
    lappend lines ".include \"[file join $base corners $process specialized_cells.spice]\""
    lappend lines ".include \"[file join $base rescap res_${rc}__cap_${rc}.spice]\""
    lappend lines ".include \"[file join $base rescap res_${rc}__cap_${rc}__lin.spice]\""
    foreach path [lrange $lines 5 end] {
        regexp {"(.*)"} $path -> file
        if {![file isfile $file]} {
            error "the kit has no $file"
        }
    }
    return [join $lines \n]
}

proc sizing::run_deck {directory name text} {
    file mkdir $directory
    set deck [file join $directory $name.sp]
    set log  [file join $directory $name.log]
    file delete $log
    set channel [open $deck w]
    puts $channel $text
    close $channel
    benchkit::ngspice $directory $deck $log
    return $log
}

# -----------------------------------------------------------------------------
# Bias resistor
# -----------------------------------------------------------------------------

# The diode's Vsg at the target current at tt, 1.8 V, 27 degC sets the
# resistor, and the serpentine that meets it is taken from the xres model.
proc sizing::bias_resistor {directory} {
    variable bias
    variable rbias
    dict with bias {}
    set model [dict get [crescent::tech::device $device] model]
    set text [join [list \
        "* comparator bias diode" \
        [header tt] \
        ".temp 27" \
        "xmb bias bias vdd vdd $model w=$finger l=$length" \
        "vsupply vdd 0 dc 1.8" \
        "ibias bias 0 dc $current" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "echo \"sizing_vbias \$&v(bias)\"" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set log [run_deck $directory bias $text]
    set vbias [benchkit::tagged $log sizing_vbias]
    if {!($vbias > 0.2) || $vbias > 1.6} {
        error "the bias diode leaves $vbias V for the resistor at tt, 1.8 V"
    }
    set target [expr {$vbias / $current}]

    # equal segments, each one kit device as the schematic holds them
    set segments [dict get $rbias segments]
    set one [crescent::xres_serpentine_for [expr {$target / $segments}] \
        [dict get $rbias width] {max_segments 1}]
    set parameters [dict replace $one segments $segments]
    set resistance [expr {$segments * [crescent::xres_serpentine_resistance $one]}]
    return [dict create vbias $vbias target $target resistance $resistance \
        length [dict get $parameters length] segments [dict get $parameters segments]]
}

# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

# One copy of the preamp with its bias for each candidate load width, as
# deck lines. Every finger is its own instance, as in the schematic.
proc sizing::preamp_lines {index load_width resistor} {
    variable pair
    variable bias
    variable load
    set plvt [dict get [crescent::tech::device [dict get $pair device]] model]
    set pb   [dict get [crescent::tech::device [dict get $bias device]] model]
    set nl   [dict get [crescent::tech::device [dict get $load device]] model]
    set k $index
    set lines {}
    set node bias_$k
    for {set segment 1} {$segment <= [dict get $resistor segments]} {incr segment} {
        set next [expr {$segment == [dict get $resistor segments] ? "0" : "rb${segment}_$k"}]
        lappend lines "xrb${segment}_$k $node $next 0 sky130_fd_pr__res_xhigh_po_0p69 l=[dict get $resistor length]"
        set node $next
    }
    set unit "w=[dict get $bias finger] l=[dict get $bias length]"
    lappend lines "xmb_$k bias_$k bias_$k vdd vdd $pb $unit"
    for {set u 1} {$u <= [dict get $bias tail_units]} {incr u} {
        lappend lines "xmt${u}_$k tail_$k bias_$k vdd vdd $pb $unit"
    }
    set finger "w=[dict get $pair finger] l=[dict get $pair length]"
    for {set f 1} {$f <= [dict get $pair fingers]} {incr f} {
        lappend lines "xpa${f}_$k pre_n_$k inp tail_$k vdd $plvt $finger"
        lappend lines "xpb${f}_$k pre_p_$k inn tail_$k vdd $plvt $finger"
    }
    lappend lines "xln_$k pre_n_$k pre_n_$k 0 0 $nl w=$load_width l=[dict get $load length]"
    lappend lines "xlp_$k pre_p_$k pre_p_$k 0 0 $nl w=$load_width l=[dict get $load length]"
    return $lines
}

# Control lines that echo one copy's operating point under a tag.
proc sizing::echo_lines {index tag} {
    variable pair
    variable bias
    set k $index
    set plvt m[dict get [crescent::tech::device [dict get $pair device]] model]
    set nl   m[dict get [crescent::tech::device nfet_01v8] model]
    set gm_terms {}
    set gds_terms {}
    set id_terms {}
    for {set f 1} {$f <= [dict get $pair fingers]} {incr f} {
        lappend gm_terms  "@m.xpb${f}_$k.$plvt\[gm\]"
        lappend gds_terms "@m.xpb${f}_$k.$plvt\[gds\]"
        lappend id_terms  "@m.xpb${f}_$k.$plvt\[id\]"
    }
    return [list \
        "let gm_pair = [join $gm_terms { + }]" \
        "let gds_pair = [join $gds_terms { + }]" \
        "let id_pair = abs([join $id_terms { + }])" \
        "let gm_load = @m.xlp_$k.$nl\[gm\]" \
        "let gds_load = @m.xlp_$k.$nl\[gds\]" \
        "let vtail = v(vdd) - v(tail_$k)" \
        "let vcm_out = (v(pre_p_$k) + v(pre_n_$k)) / 2" \
        "let vsd_pair = v(tail_$k) - vcm_out" \
        "echo \"$tag $k \$&id_pair \$&vtail \$&vsd_pair \$&vcm_out \$&gm_pair \$&gds_pair \$&gm_load \$&gds_load\""]
}

# Operating points of every candidate at the points of one process.
proc sizing::operating_points {directory process resistor} {
    variable points
    variable load
    variable vcm
    variable delta
    set widths [dict get $load widths]
    set lines [list "* comparator preamp at $process" [header $process] ".temp 27" \
        "vsupply vdd 0 dc 1.8" "vinp inp 0 dc $vcm" "vinn inn 0 dc $vcm"]
    set index 0
    foreach width $widths {
        lappend lines {*}[preamp_lines $index $width $resistor]
        incr index
    }
    lappend lines ".control" "set num_threads=1"
    set point_index 0
    foreach {corner vdd temp} $points {
        if {$corner ne $process} { continue }
        lappend lines "alter vsupply dc = $vdd" "option temp = $temp" \
            "alter vinp dc = $vcm" "alter vinn dc = $vcm" "op"
        for {set k 0} {$k < [llength $widths]} {incr k} {
            lappend lines {*}[echo_lines $k "sizing_op_${point_index}"]
        }
        lappend lines "alter vinp dc = [expr {$vcm + $delta / 2}]" \
            "alter vinn dc = [expr {$vcm - $delta / 2}]" "op"
        for {set k 0} {$k < [llength $widths]} {incr k} {
            lappend lines "let gain = (v(pre_p_$k) - v(pre_n_$k)) / $delta" \
                "echo \"sizing_gain_${point_index} $k \$&gain\""
        }
        incr point_index
    }
    lappend lines "quit" ".endc" ".end"
    set log [run_deck $directory preamp_$process [join $lines \n]]
    return [read_points $log $process [llength $widths]]
}

# The points of one process from its log, as a list of dicts.
proc sizing::read_points {log process count} {
    variable points
    variable load
    set text [benchkit::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set names {current vtail vsd_pair vcm_out gm_pair gds_pair gm_load gds_load}
    set result {}
    set point_index 0
    foreach {corner vdd temp} $points {
        if {$corner ne $process} { continue }
        for {set k 0} {$k < $count} {incr k} {
            set ops [regexp -all -inline -line "^sizing_op_${point_index} $k (.*)\$" $text]
            set gains [regexp -all -inline -line "^sizing_gain_${point_index} $k (\\S+)\\s*\$" $text]
            if {[llength $ops] != 2 || [llength $gains] != 2} {
                error "$log holds no single operating point of candidate $k at $process, $vdd V, $temp degC"
            }
            set values [regexp -all -inline {\S+} [lindex $ops 1]]
            lappend values [lindex $gains 1]
            if {[llength $values] != [llength $names] + 1} {
                error "$log: candidate $k at $process, $vdd V, $temp degC has [llength $values] values"
            }
            set record [dict create process $process vdd $vdd temp $temp \
                width [lindex [dict get $load widths] $k]]
            foreach name [list {*}$names gain] value $values {
                if {![string is double -strict $value] || $value != $value} {
                    error "$log: $name of candidate $k at $process, $vdd V, $temp degC is '$value'"
                }
                dict set record $name $value
            }
            lappend result $record
        }
        incr point_index
    }
    return $result
}

# The narrowest load whose pair keeps pair_vsd_min at every point.
proc sizing::choose_load {records} {
    variable load
    variable pair_vsd_min
    foreach width [lsort -real [dict get $load widths]] {
        set worst ""
        foreach record $records {
            if {[dict get $record width] != $width} { continue }
            if {$worst eq "" || [dict get $record vsd_pair] < [dict get $worst vsd_pair]} {
                set worst $record
            }
        }
        if {$worst eq ""} {
            error "no operating point of the load width $width"
        }
        if {[dict get $worst vsd_pair] >= $pair_vsd_min} {
            return [list $width $worst]
        }
    }
    error "no load width keeps the pair's Vsd at $pair_vsd_min V at every point"
}

proc sizing::record_at {records width point} {
    lassign $point process vdd temp
    foreach record $records {
        if {[dict get $record width] == $width && [dict get $record process] eq $process
                && abs([dict get $record vdd] - $vdd) < 1e-9 && [dict get $record temp] == $temp} {
            return $record
        }
    }
    error "no operating point at $process, $vdd V, $temp degC for the load width $width"
}

# -----------------------------------------------------------------------------
# Offset prediction
# -----------------------------------------------------------------------------

# Input-referred sigma (mV) of each matched pair at one operating point:
# the preamp pair directly, its loads through gm_load / gm_pair, and the
# latch input pair through the preamp's gain.
proc sizing::offset_prediction {record load_width} {
    variable pair
    variable load
    variable latch
    set pair_sigma [pair_sigma [dict get $pair device] [dict get $pair finger] \
        [dict get $pair length] [dict get $pair fingers]]
    set load_sigma [pair_sigma [dict get $load device] $load_width [dict get $load length] 1]
    set latch_sigma [pair_sigma [dict get $latch device] [dict get $latch finger] \
        [dict get $latch length] [dict get $latch fingers]]
    set load_ratio [expr {[dict get $record gm_load] / [dict get $record gm_pair]}]
    set gain [dict get $record gain]
    set parts [dict create \
        pair  [expr {1e3 * $pair_sigma}] \
        load  [expr {1e3 * $load_sigma * $load_ratio}] \
        latch [expr {1e3 * $latch_sigma / $gain}] \
    ]
    set sum 0.0
    dict for {name value} $parts {
        set sum [expr {$sum + $value * $value}]
    }
    return [dict create parts $parts raw [dict create pair $pair_sigma load $load_sigma \
        latch $latch_sigma] load_ratio $load_ratio gain $gain total [expr {sqrt($sum)}]]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

proc sizing::write_output {path resistor width records prediction headroom} {
    variable pair
    variable bias
    variable load
    variable latch
    variable logic
    variable sigma_budget
    variable nominal_budget
    variable pair_budget
    variable headroom_min
    variable pair_vsd_min

    set lines [list \
        "# sizing.out: generated by comparator/strongarm/sizing.tcl, which overwrites it on every run." \
        "# Values in SI units unless the name says otherwise." \
        "" \
        "# preamp pair, [dict get $pair device], fingers of each device" \
        [format "%-18s= %s" pair_finger_um [dict get $pair finger]] \
        [format "%-18s= %s" pair_length_um [dict get $pair length]] \
        [format "%-18s= %s" pair_fingers   [dict get $pair fingers]] \
        "" \
        "# bias diode and tail units, [dict get $bias device], and the res_xhigh_po_0p69 serpentine" \
        [format "%-18s= %s" bias_finger_um [dict get $bias finger]] \
        [format "%-18s= %s" bias_length_um [dict get $bias length]] \
        [format "%-18s= %s" tail_units     [dict get $bias tail_units]] \
        [format "%-18s= %.4e" bias_current [dict get $bias current]] \
        [format "%-18s= %.4f" bias_vsg     [expr {1.8 - [dict get $resistor vbias]}]] \
        [format "%-18s= %.1f" rbias_target [dict get $resistor target]] \
        [format "%-18s= %.1f" rbias        [dict get $resistor resistance]] \
        [format "%-18s= %s" rbias_segments [dict get $resistor segments]] \
        [format "%-18s= %s" rbias_segment_um [dict get $resistor length]] \
        "" \
        "# NMOS diode loads, the narrowest width with the pair's Vsd at least [format %.2f $pair_vsd_min] V everywhere" \
        [format "%-18s= %s" load_width_um  $width] \
        [format "%-18s= %s" load_length_um [dict get $load length]] \
        "" \
        "# latch input pair, [dict get $latch device]" \
        [format "%-18s= %s" input_finger_um [dict get $latch finger]] \
        [format "%-18s= %s" input_length_um [dict get $latch length]] \
        [format "%-18s= %s" input_fingers   [dict get $latch fingers]] \
        "" \
        "# rest of the latch and the output latch" \
        {*}[lmap {name value} $logic {format "%-18s= %s" ${name}_um $value}] \
        "" \
        "# operating points of the chosen preamp: process, vdd, temp, current of each side, tail Vds," \
        "# pair Vsd, output common mode, pair gm, pair gds, load gm, load gds, differential gain" \
    ]
    foreach record $records {
        if {[dict get $record width] != $width} { continue }
        lappend lines [format "point %-2s %.2f %4d  %.4e %.4f %.4f %.4f %.4e %.4e %.4e %.4e %.3f" \
            [dict get $record process] [dict get $record vdd] [dict get $record temp] \
            [dict get $record current] [dict get $record vtail] [dict get $record vsd_pair] \
            [dict get $record vcm_out] [dict get $record gm_pair] [dict get $record gds_pair] \
            [dict get $record gm_load] [dict get $record gds_load] [dict get $record gain]]
    }

    set parts [dict get $prediction parts]
    set raw [dict get $prediction raw]
    lappend lines "" \
        "# offset at tt, 1.62 V, 27 degC: kit sigma of each pair's Vt difference (mV)," \
        "# then each referred to the input, and their RSS against the budget" \
        [format "%-18s= %.4f" pair_dvt_mv   [expr {1e3 * [dict get $raw pair]}]] \
        [format "%-18s= %.4f" load_dvt_mv   [expr {1e3 * [dict get $raw load]}]] \
        [format "%-18s= %.4f" latch_dvt_mv  [expr {1e3 * [dict get $raw latch]}]] \
        [format "%-18s= %.4f" load_ratio    [dict get $prediction load_ratio]] \
        [format "%-18s= %.4f" preamp_gain   [dict get $prediction gain]] \
        [format "%-18s= %.4f" sigma_pair_mv  [dict get $parts pair]] \
        [format "%-18s= %.4f" sigma_load_mv  [dict get $parts load]] \
        [format "%-18s= %.4f" sigma_latch_mv [dict get $parts latch]] \
        [format "%-18s= %.4f" sigma_predicted_mv [dict get $prediction total]] \
        [format "%-18s= %.2f" sigma_budget_mv  $sigma_budget] \
        [format "%-18s= %.2f" pair_budget_mv   $pair_budget] \
        [format "%-18s= %.2f" nominal_budget_mv $nominal_budget] \
        "" \
        "# headroom at ss, 1.62 V, -40 degC" \
        [format "%-18s= %.4f" tail_vds_cold $headroom] \
        [format "%-18s= %.2f" tail_vds_min $headroom_min]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc sizing::main {output} {
    variable root
    variable headroom_point
    variable monte_carlo
    variable sigma_budget
    variable pair_budget
    variable pair

    close [file tempfile directory]
    file delete $directory
    file mkdir $directory

    set resistor [bias_resistor $directory]
    set records {}
    foreach process {tt ss ff} {
        lappend records {*}[operating_points $directory $process $resistor]
    }
    lassign [choose_load $records] width worst
    set cold [record_at $records $width $headroom_point]
    assert_headroom [dict get $cold vtail]

    set prediction [offset_prediction [record_at $records $width $monte_carlo] $width]
    assert_budget "the preamp pair's sigma" [dict get $prediction parts pair] $pair_budget
    assert_budget "the predicted RSS sigma" [dict get $prediction total] $sigma_budget

    write_output $output $resistor $width $records $prediction [dict get $cold vtail]
    file delete -force $directory
    puts "sizing: load width $width um, predicted sigma [format %.3f [dict get $prediction total]] mV, tail Vds at ss, 1.62 V, -40 degC [format %.4f [dict get $cold vtail]] V"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set output [file join $root comparator strongarm sizing.out]
    if {[llength $::argv] == 1} {
        set output [lindex $::argv 0]
    } elseif {[llength $::argv] > 1} {
        puts stderr "usage: tclsh comparator/strongarm/sizing.tcl ?OUTPUT?"
        exit 1
    }
    if {[catch {sizing::main $output} message]} {
        puts stderr "sizing.tcl: $message"
        exit 1
    }
}
