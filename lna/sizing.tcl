# =============================================================================
# sizing.tcl               hand sizing of the LNA core
# =============================================================================
# Usage, from the repository root:  tclsh lna/sizing.tcl [OUTPUT]
# It writes lna/sizing.out unless another output is named.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models
source [file join $root primitives benches common.tcl]

namespace eval sizing {
    # band and ports
    variable f0          2.44e9

    # The output L-match is centred above the band. The ss corner's high C
    # pulls it down, and a run on the schematic over tt, ss and ff gave the
    # most even worst in-band S21 near 2.60 GHz (12.1 to 12.7 dB, against
    # 11.0 to 14.2 dB when centred at 2.44 GHz).
    variable f_out       2.55e9
    variable band        {2.400e9 2.4835e9}
    variable band_points 18
    variable rs          50.0

    # input device M1 and its cascode M2, both this size
    variable device      nfet_01v8
    variable finger      5.0
    variable length      0.15
    variable fingers     100
    variable current     3.68e-3
    variable vcas        1.164
    variable vdd         1.8

    # Cgg's share of the gate's input capacitance (Cgg, Cadd and Lg's own C)
    variable share       0.55

    # Re(Zin) aimed at, under 50 ohm: the gate's shunt C (Cgd with the
    # cascode's Miller gain, Cgb and Lg's own C) holds the real part of the
    # degenerated core near 50 ohm at its peak, which needs an Ls of about
    # 2.4 nH and costs gain. 40 ohm gives S11 = -19 dB at f0 with a third of
    # that Ls.
    variable real_target 40.0

    # input DC block, absorbed into the input resonance
    variable cin         4.0e-12

    # spiral bounds in um
    variable lg_bound    300
    variable ls_bound    200
    variable ld_bound    300

    # Spiral leads in um, as lna/layout.tcl draws them: long enough to carry
    # both terminals out of the 100 um keep-out, and for Lg and Ld to leave
    # room above the core for Cin, Cout and the bias network.
    variable leads       {ls 120 lg 175 ld 175}

    # C of the RF nodes and the junctions of M1 and M2 in the extracted
    # layout (tools/lna_parasitics.tcl); the sizing runs without them when
    # the file is absent.
    variable parasitics_file lna/parasitics.out
    variable parasitics  {}

    # Nets of each spiral, the first being where the benches insert its
    # inductance, at the device side. The winding's C then comes with the
    # extraction (parasitics.out), and the model's C is used only without it.
    variable spiral_nets {ls {s1 vss} lg {g1 n_in} ld {d2 vdd}}

    # MiM unit for the capacitors
    variable mim_unit    10.0

    # Shunt res_xhigh_po at rfout. M2's drain-to-source metal C in the
    # drawn rows (about 1.2 fF a finger) turns the output's conductance
    # negative above about 3.5 GHz, and K falls under 1; the loss of this
    # resistor holds it up at a cost of about 0.5 dB of S21.
    variable stabilizer  {width 2.85 length 1.0 segments 1}

    # binding points: process and supply
    variable processes   {tt ss ff}
    variable supplies    {1.62 1.80 1.98}
}

# -----------------------------------------------------------------------------
# Complex arithmetic on {real imaginary} pairs
# -----------------------------------------------------------------------------

proc sizing::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc sizing::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc sizing::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc sizing::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# -----------------------------------------------------------------------------
# Layout parasitics
# -----------------------------------------------------------------------------

# parasitics.out as a dict: junction {DEVICE NODE} {fingers area perimeter},
# cpair {A B} C, cground NODE C and, from the own R and C netlist, wire
# NAME R. Any line out of that form is an error.
proc sizing::read_parasitics {path} {
    set result [dict create junction {} cpair {} cground {} wire {}]
    set number 0
    foreach line [split [benchkit::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] eq "junction"} {
            set values [list [lindex $words 2] {*}[lrange $words 4 end]]
        } else {
            set values [lrange $words end end]
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || $value < 0} {
                error "$path line $number holds '$value', not a size or C"
            }
        }
        switch -- [lindex $words 0]/[llength $words] {
            junction/6 {
                lassign $words - device fingers node area perimeter
                dict set result junction [list $device $node] [list $fingers $area $perimeter]
            }
            cpair/4 {
                dict set result cpair [lsort [lrange $words 1 2]] [lindex $words 3]
            }
            cground/3 {
                dict set result cground [lindex $words 1] [lindex $words 2]
            }
            wire/3 {
                dict set result wire [lindex $words 1] [lindex $words 2]
            }
            default {
                error "$path line $number is not understood: [string trim $line]"
            }
        }
    }
    foreach key {{m1 x1} {m1 s1} {m2 d2} {m2 x1}} {
        if {![dict exists $result junction $key]} {
            error "$path has no junction of [lindex $key 0] at [lindex $key 1]"
        }
    }
    return $result
}

# C between two nodes, or from a node to the rest (other = ground); 0 with
# no parasitics.
proc sizing::cpair {a b} {
    variable parasitics
    set key [lsort [list $a $b]]
    if {$parasitics eq "" || ![dict exists $parasitics cpair $key]} {
        return 0.0
    }
    return [dict get $parasitics cpair $key]
}

# Wire R of the layout's RF paths around each spiral, which then hold its
# leads; 0 and the model's lead without them.
proc sizing::wires {name} {
    variable parasitics
    if {$parasitics eq "" || ![dict size [dict get $parasitics wire]]} {
        return ""
    }
    set total 0.0
    foreach key [dict get {ls {r_source r_return} lg {r_lead_g r_gate r_input} ld {r_drain r_lead_d}} $name] {
        if {![dict exists $parasitics wire $key]} {
            error "$::sizing::parasitics_file has no wire $key"
        }
        set total [expr {$total + [dict get $parasitics wire $key]}]
    }
    return $total
}

proc sizing::cground {node} {
    variable parasitics
    if {$parasitics eq "" || ![dict exists $parasitics cground $node]} {
        return 0.0
    }
    return [dict get $parasitics cground $node]
}

# Junction settings of one finger of M1 or M2, from the layout.
proc sizing::junctions {device drain source} {
    variable parasitics
    variable fingers
    if {$parasitics eq ""} {
        return ""
    }
    set text ""
    foreach {node area perimeter} [list $drain ad pd $source as ps] {
        lassign [dict get $parasitics junction [list $device $node]] count a p
        if {$count != $fingers} {
            error "the layout's [string toupper $device] has $count fingers, the sizing $fingers"
        }
        append text " $area=$a $perimeter=$p"
    }
    return [string trim $text]
}

# Capacitors of the core's own nodes in a characterisation deck: between
# them, and to ground for the rest.
proc sizing::parasitic_elements {name} {
    set nodes [dict create g1 g$name s1 s$name x1 x$name d2 d$name]
    set lines {}
    set index 0
    foreach a [dict keys $nodes] {
        foreach b [dict keys $nodes] {
            if {[string compare $a $b] >= 0} { continue }
            set c [cpair $a $b]
            if {$c > 0} {
                lappend lines "cp[incr index]$name [dict get $nodes $a] [dict get $nodes $b] $c"
            }
        }
        set c [cground $a]
        if {$c > 0} {
            lappend lines "cp[incr index]$name [dict get $nodes $a] 0 $c"
        }
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Device characterisation
# -----------------------------------------------------------------------------

# One ngspice run for a process. Each core is M1 (gate g, source s) under the
# cascode M2 (gate at vcas, drain at vdd), with M1 at its full finger count
# and at half of it, each at its share of the current from one mirror. AC
# runs drive g and then s with the other AC-grounded and give the two-port
# Y parameters at f0 and over the band, with the drain current as a third
# row for Gm. A run driving the drain gives its capacitance.
proc sizing::characterise {process directory} {
    variable device
    variable finger
    variable length
    variable fingers
    variable current
    variable vcas
    variable vdd
    variable f0
    variable band
    variable band_points

    set model [dict get [crescent::tech::device $device] model]
    set library [file join $::env(PDK_ROOT) {*}$crescent::tech::model_library]
    set directory [file normalize $directory]
    file mkdir $directory
    set deck [file join $directory device.sp]
    set log  [file join $directory device.log]
    file delete $log
    set half [expr {$fingers / 2}]
    set cores [list full $fingers 1.0 half $half 0.5]

    set channel [open $deck w]
    puts $channel "* M1 and M2 characterisation at $process"
    puts $channel ".lib \"$library\" $process"
    puts $channel ".temp 27"
    foreach {name count share} $cores {
        puts $channel "xm1$name x$name g$name s$name 0 $model w=$finger l=$length m=$count [junctions m1 x1 s1]"
        puts $channel "xm2$name d$name c$name x$name 0 $model w=$finger l=$length m=$fingers [junctions m2 d2 x1]"
        foreach line [parasitic_elements $name] {
            puts $channel $line
        }
        puts $channel "vg$name g$name 0 dc 0.7 ac 0"
        puts $channel "vs$name s$name 0 dc 0 ac 0"
        puts $channel "vc$name c$name 0 dc $vcas"
        puts $channel "vd$name d$name 0 dc $vdd ac 0"
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    foreach {name count share} $cores {
        set target [expr {$current * $share}]
        puts $channel "dc vg$name 0.3 1.2 0.001"
        puts $channel "let id$name = -i(vd$name)"
        puts $channel "meas dc vgs$name when id$name=$target cross=1"
        puts $channel "echo \"sizing_vgs_$name \$&vgs$name\""
        puts $channel "alter vg$name dc = \$&vgs$name"
    }
    puts $channel "op"
    foreach {name count share} $cores {
        puts $channel "let id_$name = -i(vd$name)"
        puts $channel "let vx_$name = v(x$name)"
        puts $channel "echo \"sizing_id_$name \$&id_$name\""
        puts $channel "echo \"sizing_vds_$name \$&vx_$name\""
        puts $channel "echo \"sizing_gm_$name \$&@m.xm1$name.m${model}\[gm\]\""
    }

    # gate drive, then source drive, at f0 and over the band
    lassign $band low high
    foreach {drive source} {g vg s vs} {
        foreach {span sweep} [list f0 "lin 1 $f0 $f0" band "lin $band_points $low $high"] {
            foreach {name count share} $cores {
                puts $channel "alter @$source$name\[acmag\] = 1"
            }
            puts $channel "ac $sweep"
            foreach {name count share} $cores {
                puts $channel "let ig$name = -i(vg$name)"
                puts $channel "let is$name = -i(vs$name)"
                puts $channel "let id$name = -i(vd$name)"
                puts $channel "wrdata [file join $directory y_${drive}_${span}_$name.dat] ig$name is$name id$name"
                puts $channel "alter @$source$name\[acmag\] = 0"
            }
        }
    }

    # drain capacitance of the cascode
    puts $channel "alter @vdfull\[acmag\] = 1"
    puts $channel "ac lin 1 $f0 $f0"
    puts $channel "let cdrain = imag(-i(vdfull)) / (2 * pi * $f0)"
    puts $channel "echo \"sizing_cdrain \$&cdrain\""
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    benchkit::ngspice $directory $deck $log
    set result [dict create cdrain [benchkit::tagged $log sizing_cdrain]]
    foreach {name count share} $cores {
        foreach key {vgs id vds gm} {
            dict set result $name $key [benchkit::tagged $log sizing_${key}_$name]
        }
        foreach span {f0 band} {
            dict set result $name $span [two_port \
                [file join $directory y_g_${span}_$name.dat] \
                [file join $directory y_s_${span}_$name.dat]]
        }
        set y11 [lindex [dict get $result $name f0] 0 1]
        dict set result $name cgg [expr {[lindex $y11 1] / (2 * acos(-1) * $f0)}]
    }
    return $result
}

# Reads the two wrdata files of a gate and a source drive into a list of
# {frequency y11 y21 y31 y12 y22 y32}, with each y a {real imaginary} pair.
# wrdata writes the frequency before every vector: three columns a vector.
proc sizing::two_port {gate_file source_file} {
    set rows {}
    foreach file [list $gate_file $source_file] {
        set lines {}
        foreach line [split [benchkit::read_text $file] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0} { continue }
            if {[llength $words] != 9} {
                error "$file: expected 9 columns, found [llength $words]"
            }
            foreach word $words {
                if {![string is double -strict $word] || $word != $word} {
                    error "$file: '$word' is not a number"
                }
            }
            lappend lines $words
        }
        if {[llength $lines] == 0} {
            error "$file holds no data"
        }
        lappend rows $lines
    }
    lassign $rows gate source
    if {[llength $gate] != [llength $source]} {
        error "$gate_file and $source_file differ in length"
    }
    set result {}
    foreach g $gate s $source {
        lassign $g frequency g1r g1i - g2r g2i - g3r g3i
        lassign $s - s1r s1i - s2r s2i - s3r s3i
        lappend result [list $frequency [list $g1r $g1i] [list $g2r $g2i] [list $g3r $g3i] \
            [list $s1r $s1i] [list $s2r $s2i] [list $s3r $s3i]]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Spirals as drawn
# -----------------------------------------------------------------------------

# The library's model of a spiral at its drawn lead, with the R of terminal
# A's met5 lead and terminal square added (the model leaves them out). The
# winding's C at the gate side is the model's half as the schematic benches
# place it, or none when the layout's C (winding included) is read.
proc sizing::spiral_model {name shape} {
    variable leads
    variable f0
    variable parasitics
    set parameters [crescent::spiral_check [dict merge $shape [list lead [dict get $leads $name]]]]
    set model [crescent::spiral_model $parameters]
    set width [dict get $parameters width]
    set m5 [dict get [crescent::spiral_coefficients tt] m5]
    set r_lead [crescent::spiral_model_sheet $m5 $width [expr {[dict get $parameters lead] + $width}] 1.0]
    set r_wires [wires $name]
    if {$r_wires ne ""} {
        set r_lead $r_wires
    }
    dict set model r_lead $r_lead
    dict set model r_total [expr {[dict get $model r_series] + $r_lead}]
    dict set model q_total [expr {2 * acos(-1) * $f0 * [dict get $model l] / [dict get $model r_total]}]
    if {$parasitics eq ""} {
        dict set model c_gate [dict get $model c_b]
    } else {
        dict set model c_gate 0.0
    }
    return $model
}

# -----------------------------------------------------------------------------
# Input network
# -----------------------------------------------------------------------------

# Zin of the input network at one frequency of a two-port record. Cadd joins
# gate and source, Lg's own C loads the gate, Ls with its R takes the source
# to ground, Lg with its R leads to the gate, and the layout's C loads n_in
# and rfin and joins rfin to n_in beside Cin:
#   Yin = Y11' - Y12' Y21' / (Y22' + 1 / Zls)
#   Zn  = (1 / Yin + r_lg + j w Lg) || 1 / (j w C_n_in)
#   Zin = (Zn + 1 / (j w (Cin + C_rfin_n_in))) || 1 / (j w C_rfin)
# Returns Zin, the gate impedance 1 / Yin, the drain current per volt at the
# gate and the gate voltage per volt of a source EMF behind rs.
proc sizing::network {record cadd c_lg ls lg r_ls r_lg cin} {
    variable rs
    lassign $record frequency y11 y21 y31 y12 y22 y32
    set w [expr {2 * acos(-1) * $frequency}]
    set bridge [list 0.0 [expr {$w * $cadd}]]
    set y11 [cadd [cadd $y11 $bridge] [list 0.0 [expr {$w * $c_lg}]]]
    set y22 [cadd $y22 $bridge]
    set y12 [csub $y12 $bridge]
    set y21 [csub $y21 $bridge]

    set zls [list $r_ls [expr {$w * $ls}]]
    set load [cadd $y22 [cdiv {1.0 0.0} $zls]]
    set yin [csub $y11 [cdiv [cmul $y12 $y21] $load]]
    set zgate [cdiv {1.0 0.0} $yin]
    set zlg [list $r_lg [expr {$w * $lg}]]
    set zafter [cadd $zgate $zlg]
    set c_n_in [cground n_in]
    set zn [cdiv {1.0 0.0} [cadd [cdiv {1.0 0.0} $zafter] [list 0.0 [expr {$w * $c_n_in}]]]]
    set zcin [list 0.0 [expr {-1.0 / ($w * ($cin + [cpair rfin n_in]))}]]
    set zbranch [cadd $zn $zcin]
    set zin [cdiv {1.0 0.0} [cadd [cdiv {1.0 0.0} $zbranch] [list 0.0 [expr {$w * [cground rfin]}]]]]

    # Vs / Vg = -Y21 / (Y22 + 1 / Zls), Id / Vg = Y31 + Y32 Vs / Vg
    set ratio [cdiv [csub {0.0 0.0} $y21] $load]
    set drain [cadd $y31 [cmul $y32 $ratio]]

    # Vg / Vsource through the divider of each stage
    set transfer [cdiv $zin [cadd $zin [list $rs 0.0]]]
    set transfer [cmul $transfer [cdiv $zn $zbranch]]
    set transfer [cmul $transfer [cdiv $zgate $zafter]]
    return [list $zin $zgate $drain $transfer]
}

proc sizing::zin {record cadd c_lg ls lg r_ls r_lg cin} {
    return [lindex [network $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin] 0]
}

proc sizing::s11_db {z} {
    variable rs
    set gamma [cdiv [csub $z [list $rs 0.0]] [cadd $z [list $rs 0.0]]]
    return [expr {20 * log10([cabs $gamma])}]
}

# The highest S11 over the band points of a core.
proc sizing::band_s11 {core cadd c_lg ls lg r_ls r_lg cin} {
    set worst -1e9
    foreach record [dict get $core band] {
        set worst [expr {max($worst, [s11_db [zin $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin]])}]
    }
    return $worst
}

# Lg for Im(Zin) = 0 at one Ls: the first rise of Im(Zin) through 0 over
# Lg from 0 to 20 nH, found by a scan of 100 steps and a bisection. The C at
# n_in makes Re(Zin) depend on Lg too, so Lg is found at every Ls.
proc sizing::lg_for {record cadd c_lg ls r_ls r_lg} {
    variable cin
    set previous [lindex [zin $record $cadd $c_lg $ls 0.0 $r_ls $r_lg $cin] 1]
    if {$previous >= 0} {
        return ""
    }
    for {set step 1} {$step <= 100} {incr step} {
        set lg [expr {$step * 0.2e-9}]
        set imaginary [lindex [zin $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin] 1]
        if {$imaginary >= 0} {
            set low [expr {$lg - 0.2e-9}]
            set high $lg
            for {set round 0} {$round < 50} {incr round} {
                set middle [expr {($low + $high) / 2}]
                if {[lindex [zin $record $cadd $c_lg $ls $middle $r_ls $r_lg $cin] 1] < 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {($low + $high) / 2}]
        }
    }
    return ""
}

# Ls for Re(Zin) = real_target at f0 with Lg for Im(Zin) = 0 at each Ls.
# Re(Zin) first rises with Ls and then falls, so the bisection runs below the
# Ls of its peak, which is found by a scan of 200 steps.
proc sizing::solve {core cadd c_lg r_ls r_lg} {
    variable f0
    variable real_target
    variable cin
    set record [lindex [dict get $core f0] 0]

    set peak 0.0
    set peak_ls 0.0
    for {set step 1} {$step <= 200} {incr step} {
        set ls [expr {$step * 0.025e-9}]
        set lg [lg_for $record $cadd $c_lg $ls $r_ls $r_lg]
        if {$lg eq ""} { continue }
        set real [lindex [zin $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin] 0]
        if {$real > $peak} {
            set peak $real
            set peak_ls $ls
        }
    }
    if {$peak < $real_target} {
        error [format "Re(Zin) peaks at %.1f ohm (Ls = %.2f nH), under the %g ohm aimed at" \
            $peak [expr {$peak_ls * 1e9}] $real_target]
    }
    set low 0.0
    set high $peak_ls
    for {set step 0} {$step < 60} {incr step} {
        set ls [expr {($low + $high) / 2}]
        set lg [lg_for $record $cadd $c_lg $ls $r_ls $r_lg]
        set real [expr {$lg eq "" ? 0.0 : [lindex [zin $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin] 0]}]
        if {$real < $real_target} { set low $ls } else { set high $ls }
    }
    set lg [lg_for $record $cadd $c_lg $ls $r_ls $r_lg]
    if {$lg eq ""} {
        error "no Lg brings Im(Zin) to 0 at Ls = $ls H"
    }
    return [list $ls $lg]
}

# Ls and Lg with the spirals' own series R and Lg's gate-side C taken from
# their models, three passes. Cgg is held at its share of the gate's input
# capacitance: Cadd = Cgg / share - Cgg - C_lg.
proc sizing::input_network {core share} {
    variable lg_bound
    variable ls_bound

    set cgg [dict get $core cgg]
    set c [expr {$cgg / $share}]
    set r_lg 0.0
    set r_ls 0.0
    set c_spiral 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set cadd [expr {$c - $cgg - $c_spiral}]
        if {$cadd <= 0} {
            error "Lg's own C leaves no room for Cadd at a Cgg share of $share"
        }
        lassign [solve $core $cadd $c_spiral $r_ls $r_lg] ls lg
        set ls_shape [crescent::spiral_for $ls $ls_bound]
        set lg_shape [crescent::spiral_for $lg $lg_bound]
        set ls_model [spiral_model ls $ls_shape]
        set lg_model [spiral_model lg $lg_shape]
        set r_ls [dict get $ls_model r_total]
        set r_lg [dict get $lg_model r_total]
        set c_spiral [dict get $lg_model c_gate]
    }
    set cadd [expr {$c - $cgg - $c_spiral}]
    lassign [solve $core $cadd $c_spiral $r_ls $r_lg] ls lg
    return [dict create ls $ls lg $lg c $c cadd $cadd r_ls $r_ls r_lg $r_lg \
        c_spiral $c_spiral ls_shape $ls_shape lg_shape $lg_shape \
        ls_model $ls_model lg_model $lg_model]
}

# -----------------------------------------------------------------------------
# Output network
# -----------------------------------------------------------------------------

# Ld from vdd and Cout in series to the load form an L-match. The load is
# the 50 ohm port in parallel with the stabiliser and rfout's own C, taken
# as its series equivalent. It is raised to the parallel loss resistance of
# Ld, R = Q w Ld, for the most power into it, and Ld resonates the drain
# capacitance, the spiral's own C at d2 and the parallel part of the series
# branch. C across Cout from d2 to rfout counts as part of Cout.
proc sizing::output_network {cdrain} {
    variable f_out
    variable rs
    variable ld_bound
    variable stabilizer
    set w [expr {2 * acos(-1) * $f_out}]

    set r_stab [crescent::xres_serpentine_resistance $stabilizer]
    set g_load [expr {1.0 / $rs + 1.0 / $r_stab}]
    set b_load [expr {$w * [cground rfout]}]
    set denominator [expr {$g_load * $g_load + $b_load * $b_load}]
    set r_series [expr {$g_load / $denominator}]
    set x_series [expr {-$b_load / $denominator}]

    set ld 5e-9
    for {set pass 0} {$pass < 4} {incr pass} {
        set shape [crescent::spiral_for $ld $ld_bound]
        set model [spiral_model ld $shape]
        set rp [expr {[dict get $model q_total] * $w * $ld}]
        set q_match [expr {sqrt($rp / $r_series - 1.0)}]
        set x_branch [expr {-$r_series * $q_match}]
        set cout [expr {-1.0 / ($w * ($x_branch - $x_series)) - [cpair d2 rfout]}]
        set branch [cdiv {1.0 0.0} [list $r_series $x_branch]]
        set c_parallel [expr {[lindex $branch 1] / $w}]
        set c_node [expr {$cdrain + [dict get $model c_gate] + $c_parallel}]
        set ld [expr {1.0 / ($w * $w * $c_node)}]
    }
    set shape [crescent::spiral_for $ld $ld_bound]
    set model [spiral_model ld $shape]
    return [dict create ld $ld cout $cout rp $rp q_match $q_match c_node $c_node \
        shape $shape model $model r_stab $r_stab]
}

# -----------------------------------------------------------------------------
# Capacitors as MiM arrays
# -----------------------------------------------------------------------------

# One square unit whose side gives the value, up to the kit's largest unit,
# or else an array of square units of the set size.
proc sizing::mim {capacitance} {
    variable mim_unit
    set unit [crescent::mim_array_capacitance [list rows 1 columns 1 w $mim_unit l $mim_unit]]
    set largest [crescent::mim_array_capacitance [list rows 1 columns 1 w 30.0 l 30.0]]
    if {$capacitance <= $largest} {
        set low 2.0
        set high 30.0
        for {set step 0} {$step < 40} {incr step} {
            set side [crescent::snap [expr {($low + $high) / 2}]]
            set value [crescent::mim_array_capacitance [list rows 1 columns 1 w $side l $side]]
            if {$value < $capacitance} { set low $side } else { set high $side }
        }
        return [dict create rows 1 columns 1 w $side l $side \
            value [crescent::mim_array_capacitance [list rows 1 columns 1 w $side l $side]]]
    }
    set count [expr {int(round($capacitance / $unit))}]
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {int(ceil(double($count) / $columns))}]
    set parameters [list rows $rows columns $columns w $mim_unit l $mim_unit]
    return [dict create rows $rows columns $columns w $mim_unit l $mim_unit \
        value [crescent::mim_array_capacitance $parameters]]
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

proc sizing::main {output} {
    variable f0
    variable rs
    variable share
    variable cin
    variable processes
    variable supplies
    variable fingers
    variable finger
    variable length
    variable current
    variable vcas
    variable leads
    variable parasitics
    variable parasitics_file

    if {[file exists $parasitics_file]} {
        set parasitics [read_parasitics $parasitics_file]
    }

    set devices {}
    foreach process $processes {
        dict set devices $process [characterise $process [file join build sizing $process]]
    }
    set typical [dict get $devices tt full]
    set gm  [dict get $typical gm]
    set cgg [dict get $typical cgg]

    set input   [input_network $typical $share]
    set network [output_network [dict get $devices tt cdrain]]
    set w [expr {2 * acos(-1) * $f0}]
    set cadd [dict get $input cadd]
    set c_lg [dict get $input c_spiral]
    set ls   [dict get $input ls]
    set lg   [dict get $input lg]
    set r_ls [dict get $input r_ls]
    set r_lg [dict get $input r_lg]

    set cadd_array [mim $cadd]
    set cout_array [mim [dict get $network cout]]
    set cin_array  [mim $cin]

    set lines {}
    lappend lines "# sizing.out: generated by lna/sizing.tcl, which overwrites it on every run."
    lappend lines "# Values in SI units unless the name says otherwise."
    if {$parasitics ne ""} {
        lappend lines "# The core's two-port and the drain C hold the layout's C and junctions from $parasitics_file."
    } else {
        lappend lines "# No layout parasitics: $parasitics_file is absent."
    }
    lappend lines ""
    lappend lines "# M1 and M2: $fingers fingers of $finger um at L = $length um, [format %.2f [expr {$current * 1e3}]] mA, M2's gate at $vcas V"
    lappend lines [format "m1_fingers        = %d" $fingers]
    lappend lines [format "m1_finger_um      = %g" $finger]
    lappend lines [format "m1_length_um      = %g" $length]
    lappend lines [format "m1_current        = %.4e" $current]
    lappend lines [format "m1_vgs            = %.4f" [dict get $typical vgs]]
    lappend lines [format "m1_vds            = %.4f" [dict get $typical vds]]
    lappend lines [format "m2_vcas           = %.4f" $vcas]
    lappend lines [format "m1_gm             = %.4e" $gm]
    lappend lines [format "m1_cgg            = %.4e" $cgg]
    lappend lines [format "m2_cdrain         = %.4e" [dict get $devices tt cdrain]]
    lappend lines "# two-port of the M1 and M2 core at f0, gate and source ports, drain current third"
    set record [lindex [dict get $typical f0] 0]
    foreach key {y11 y21 y31 y12 y22 y32} value [lrange $record 1 end] {
        lappend lines [format "%-17s = %.6e" ${key}_real [lindex $value 0]]
        lappend lines [format "%-17s = %.6e" ${key}_imag [lindex $value 1]]
    }
    lappend lines ""
    lappend lines "# input network at [format %.3f [expr {$f0 / 1e9}]] GHz"
    lappend lines [format "cgg_share         = %.3f" $share]
    lappend lines [format "zin_real_target   = %.1f" $::sizing::real_target]
    lappend lines [format "cadd              = %.4e" $cadd]
    lappend lines [format "c_total           = %.4e" [dict get $input c]]
    lappend lines [format "ls                = %.4e" $ls]
    lappend lines [format "lg                = %.4e" $lg]
    lappend lines [format "r_ls              = %.4f" $r_ls]
    lappend lines [format "r_lg              = %.4f" $r_lg]
    lappend lines [format "c_lg_gate         = %.4e" $c_lg]
    lappend lines [format "cin               = %.4e" $cin]
    lappend lines [format "c_rfin            = %.4e" [cground rfin]]
    lappend lines [format "c_rfin_n_in       = %.4e" [cpair rfin n_in]]
    lappend lines [format "c_n_in            = %.4e" [cground n_in]]
    set record [lindex [dict get $typical f0] 0]
    lassign [network $record $cadd $c_lg $ls $lg $r_ls $r_lg $cin] z zgate drain transfer
    lappend lines [format "zin_real          = %.3f" [lindex $z 0]]
    lappend lines [format "zin_imag          = %.3f" [lindex $z 1]]
    set gm_effective [cabs [cmul $drain $transfer]]
    lappend lines [format "gm_effective      = %.4e" $gm_effective]
    lappend lines ""
    lappend lines "# output network, centred at f_out"
    lappend lines [format "f_out             = %.4e" $::sizing::f_out]
    lappend lines [format "ld                = %.4e" [dict get $network ld]]
    lappend lines [format "ld_parallel_r     = %.2f" [dict get $network rp]]
    lappend lines [format "cout              = %.4e" [dict get $network cout]]
    lappend lines [format "q_match           = %.4f" [dict get $network q_match]]
    lappend lines [format "c_drain_node      = %.4e" [dict get $network c_node]]
    lappend lines [format "rstab_width       = %g" [dict get $::sizing::stabilizer width]]
    lappend lines [format "rstab_length      = %g" [dict get $::sizing::stabilizer length]]
    lappend lines [format "rstab             = %.1f" [dict get $network r_stab]]
    lappend lines ""
    lappend lines "# spirals: name, nets A and B, model inductance, geometry"
    foreach {name shape model} [list \
            ls [dict get $input ls_shape] [dict get $input ls_model] \
            lg [dict get $input lg_shape] [dict get $input lg_model] \
            ld [dict get $network shape] [dict get $network model]] {
        set nets [dict get $::sizing::spiral_nets $name]
        lappend lines [format "spiral %-3s %-5s %-5s %.4e" $name {*}$nets [dict get $model l]]
        lappend lines [format "spiral_shape %-3s turns %d diameter %g width %g spacing %g lead %g" $name \
            [dict get $shape turns] [dict get $shape diameter] [dict get $shape width] [dict get $shape spacing] \
            [dict get $leads $name]]
        lappend lines [format "spiral_r %-3s w %g l %.2f q %.2f r %.4f" $name \
            [dict get $model winding_width] [dict get $model rm5_length] [dict get $model q_total] [dict get $model r_total]]
    }
    lappend lines ""
    lappend lines "# MiM arrays: name, rows, columns, unit w and l in um, model value"
    foreach {name array} [list cadd $cadd_array cout $cout_array cin $cin_array] {
        lappend lines [format "mim %-4s %d %d %g %g %.4e" $name \
            [dict get $array rows] [dict get $array columns] [dict get $array w] [dict get $array l] \
            [dict get $array value]]
    }

    # planted design faults at the binding points
    lappend lines ""
    lappend lines "# S11 (dB, worst in band) of the network model at the nine binding points; above -10 dB"
    lappend lines "# a fault is caught. M1's current and M2's gate are held at their design values, so vdd"
    lappend lines "# changes nothing here; the bias study covers their spread."
    lappend lines [format "# %-5s %-5s %9s %12s %9s" process vdd design half_fingers no_cadd]
    foreach process $processes {
        foreach vdd $supplies {
            set full [dict get $devices $process full]
            set half [dict get $devices $process half]
            set design  [band_s11 $full $cadd $c_lg $ls $lg $r_ls $r_lg $cin]
            set halved  [band_s11 $half $cadd $c_lg $ls $lg $r_ls $r_lg $cin]
            set removed [band_s11 $full 0.0 $c_lg $ls $lg $r_ls $r_lg $cin]
            lappend lines [format "fault_s11 %-5s %-5s %9.2f %12.2f %9.2f" $process $vdd $design $halved $removed]
        }
    }

    # The Cgg share moves the two faults in opposite directions. The scan
    # keeps the chosen spirals' R and C and solves Ls and Lg again at each
    # share.
    lappend lines ""
    lappend lines "# Cgg share scan at tt: worst in-band S11 (dB) of each fault; above -10 dB is caught"
    lappend lines [format "# %-5s %12s %9s" share half_fingers no_cadd]
    for {set step 40} {$step <= 70} {incr step 2} {
        set trial [expr {$step / 100.0}]
        set trial_cadd [expr {$cgg / $trial - $cgg - $c_lg}]
        if {$trial_cadd <= 0} { continue }
        if {[catch {solve $typical $trial_cadd $c_lg $r_ls $r_lg} solution]} {
            lappend lines [format "share_scan %5.2f %12s %9s" $trial unmatched unmatched]
            continue
        }
        lassign $solution trial_ls trial_lg
        set halved  [band_s11 [dict get $devices tt half] $trial_cadd $c_lg $trial_ls $trial_lg $r_ls $r_lg $cin]
        set removed [band_s11 $typical 0.0 $c_lg $trial_ls $trial_lg $r_ls $r_lg $cin]
        lappend lines [format "share_scan %5.2f %12.2f %9.2f" $trial $halved $removed]
    }

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel

    # Spiral lists for the benches. A drawn or extracted res_generic_m5 of a
    # spiral holds only its rm5 pieces, so the rest of the model's series R
    # (joints, underpass and via) goes in with the inductance. The list for
    # the schematic also adds the model's capacitors, which the own
    # extraction puts into the extracted netlist instead.
    set spirals [list \
        ls [dict get $::sizing::spiral_nets ls] [dict get $input ls_model] \
        lg [dict get $::sizing::spiral_nets lg] [dict get $input lg_model] \
        ld [dict get $::sizing::spiral_nets ld] [dict get $network model]]
    foreach {file with_c} {spirals.list 0 spirals_schematic.list 1} {
        set list_lines [list \
            "# $file: generated by lna/sizing.tcl with sizing.out, for the LNA benches." \
            "# spiral NAME NET_A NET_B INDUCTANCE_H r=OHM ..., r the series R beyond the rm5 pieces at 27 degC"]
        foreach {name nets model} $spirals {
            set missing [expr {[dict get $model r_total] - [dict get $model r_rm5]}]
            set line [format "spiral %-3s %-5s %-5s %.4e r=%.4f" $name {*}$nets [dict get $model l] $missing]
            if {$with_c} {
                append line [format " c_a=%.4e c_b=%.4e c_ab=%.4e ground=vss" \
                    [dict get $model c_a] [dict get $model c_b] [dict get $model c_overlap]]
            }
            lappend list_lines $line
        }
        set channel [open [file join [file dirname $output] $file] w]
        puts $channel [join $list_lines \n]
        close $channel
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $root
    set output [expr {[llength $::argv] ? [lindex $::argv 0] : [file join lna sizing.out]}]
    if {[catch {sizing::main $output} message]} {
        puts stderr "sizing.tcl: $message"
        exit 1
    }
    exit 0
}
