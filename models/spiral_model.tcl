# =============================================================================
# spiral_model.tcl         lumped pi model of the met5 spiral
# =============================================================================

namespace eval crescent {
    # An empty path selects the kit's Magic tech file under PDK_ROOT.
    variable spiral_techfile ""

    # current-sheet coefficients c1 to c4 of the octagon
    variable spiral_sheet {1.07 2.29 0.0 0.19}

    variable spiral_frequency 2.44e9
}

# -----------------------------------------------------------------------------
# Inductance
# -----------------------------------------------------------------------------
# Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar
# spiral inductances", IEEE JSSC 34(10), 1999, current-sheet expression.

proc crescent::spiral_inductance {parameters} {
    variable spiral_sheet
    lassign $spiral_sheet c1 c2 c3 c4
    set turns    [dict get $parameters turns]
    set diameter [dict get $parameters diameter]
    set width    [dict get $parameters width]
    set spacing  [dict get $parameters spacing]

    set outer [expr {$diameter * 1e-6}]
    set inner [expr {($diameter - 2 * $turns * $width - 2 * ($turns - 1) * $spacing) * 1e-6}]
    if {$inner <= 0} {
        error "crescent: spiral of $turns turns has no inner diameter at $diameter um"
    }
    set average [expr {($outer + $inner) / 2.0}]
    set fill    [expr {($outer - $inner) / ($outer + $inner)}]
    set mu0     [expr {4e-7 * acos(-1)}]
    return [expr {$mu0 * $turns * $turns * $average * $c1 / 2.0
        * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# -----------------------------------------------------------------------------
# Kit resistor models
# -----------------------------------------------------------------------------

# Coefficients of an ngspice r model. A metal model must have the sheet
# form rsh, dw, tc1, tc2 and a via model the lumped form res, tc1, tc2; any
# other parameter fails, because the model could not apply it.
proc crescent::spiral_model_resistor {section role scale} {
    set model [tech::interconnect_model $role]
    set card [kit_model_card $section $model]
    if {[dict get $card type] ne "r"} {
        error "crescent: .model $model is of type [dict get $card type], not an r model"
    }
    set values [dict get $card values]
    foreach {alias name} {narrow dw dlr short} {
        if {[dict exists $values $alias]} {
            dict set values $name [dict get $values $alias]
            dict unset values $alias
        }
    }
    if {[dict exists $values rsh]} {
        set required {rsh dw tc1 tc2}
        set allowed  {rsh dw short tc1 tc2 tref}
    } else {
        set required {res tc1 tc2}
        set allowed  {res tc1 tc2 tref}
    }
    foreach name [dict keys $values] {
        if {$name ni $allowed} {
            error "crescent: .model $model has '$name', which the spiral model does not apply"
        }
    }

    set result [dict create model $model]
    foreach name $required {
        if {![dict exists $values $name]} {
            error "crescent: .model $model has no '$name'"
        }
        dict set result $name [kit_model_value $section [dict get $values $name] "$model $name"]
    }
    foreach name {short tref} {
        set value ""
        if {[dict exists $values $name]} {
            set value [kit_model_value $section [dict get $values $name] "$model $name"]
        }
        dict set result $name $value
    }

    # lengths in the instance unit (um)
    foreach name {dw short} {
        if {[dict exists $result $name]} {
            set value [dict get $result $name]
            if {$value eq ""} { set value 0.0 }
            dict set result $name [expr {$value / $scale}]
        }
    }

    if {[dict exists $result rsh] && (!([dict get $result rsh] > 0) || [dict get $result rsh] > 10.0)} {
        error "crescent: $model rsh = [dict get $result rsh] ohm/sq is not a plausible metal sheet resistance"
    }
    if {[dict exists $result res] && (!([dict get $result res] > 0) || [dict get $result res] > 100.0)} {
        error "crescent: $model res = [dict get $result res] ohm is not a plausible via resistance"
    }
    foreach name {dw short} {
        if {[dict exists $result $name] && abs([dict get $result $name]) > 1.0} {
            error "crescent: $model $name = [dict get $result $name] um is not a plausible size offset"
        }
    }
    if {abs([dict get $result tc1]) > 0.1 || abs([dict get $result tc2]) > 1e-3} {
        error "crescent: $model tc1 = [dict get $result tc1], tc2 = [dict get $result tc2] are not plausible"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Magic tech file
# -----------------------------------------------------------------------------

proc crescent::spiral_model_techfile {} {
    variable spiral_techfile
    if {$spiral_techfile ne ""} {
        return $spiral_techfile
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "crescent: PDK_ROOT is not set, so the kit's Magic tech file cannot be read"
    }
    return [file join $::env(PDK_ROOT) {*}$tech::magic_techfile]
}

# Word lists of the lines of one top-level section, comments removed.
proc crescent::spiral_model_tech_section {path name} {
    if {![file readable $path]} {
        error "crescent: cannot read the Magic tech file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set inside 0
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {!$inside} {
            if {$words eq [list $name]} {
                set inside 1
            }
            continue
        }
        if {$words eq "end"} {
            return $lines
        }
        if {[llength $words]} {
            lappend lines $words
        }
    }
    if {$inside} {
        error "crescent: section '$name' of $path has no end"
    }
    error "crescent: no section '$name' in $path"
}

# Lines of the first style of a section that hold for its first variant,
# which is the one Magic loads by default.
proc crescent::spiral_model_style {lines path section} {
    set style ""
    set result {}
    set active 1
    foreach words $lines {
        if {[lindex $words 0] eq "style"} {
            if {$style ne ""} { break }
            set style [lindex $words 1]
            set variant "()"
            if {[lindex $words 2] eq "variants"} {
                set variant [lindex [split [lindex $words 3] ,] 0]
            }
            continue
        }
        if {$style eq ""} { continue }
        if {[lindex $words 0] eq "variants"} {
            set list [join [lrange $words 1 end] ""]
            set active [expr {$list eq "*" || $variant in [split $list ,]}]
            continue
        }
        if {$active} {
            lappend result $words
        }
    }
    if {$style eq ""} {
        error "crescent: section '$section' of $path has no style"
    }
    return [dict create name $style lines $result]
}

# The one value of a line that starts with the given words.
proc crescent::spiral_model_tech_value {style head path} {
    set values {}
    foreach words [dict get $style lines] {
        if {[llength $words] == [llength $head] + 1 && [lrange $words 0 end-1] eq $head} {
            lappend values [lindex $words end]
        }
    }
    set label "'[join $head]' in style [dict get $style name] of $path"
    if {[llength $values] != 1} {
        error "crescent: expected one $label, found [llength $values]"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || !($value > 0) || $value > 1e6} {
        error "crescent: $label = '$value' is not a plausible positive number"
    }
    return $value
}

# Substrate and met4 to met5 coefficients in F/um^2 and F/um, and the via4
# cut array in um.
proc crescent::spiral_model_tech {} {
    set path [spiral_model_techfile]

    # extract section, in aF/um^2 and aF/um when its units are microns
    set style [spiral_model_style [spiral_model_tech_section $path extract] $path extract]
    if {[lsearch -exact [dict get $style lines] {units microns}] < 0} {
        error "crescent: extract style [dict get $style name] of $path does not state 'units microns'"
    }
    set m5 [tech::extract_name m5]
    set m4 [tech::extract_name m4]
    set atto 1e-18
    set result [dict create techfile $path style [dict get $style name]]
    foreach {key head} [list \
        area      [list defaultareacap {*}$m5]                 \
        perimeter [list defaultperimeter {*}$m5]               \
        overlap   [list defaultoverlap {*}$m5 {*}$m4]          \
        over      [list defaultsideoverlap {*}$m5 {*}$m4]      \
        under     [list defaultsideoverlap {*}$m4 {*}$m5]      \
    ] {
        dict set result $key [expr {[spiral_model_tech_value $style $head $path] * $atto}]
    }

    # via4 cut array of the GDS output style
    set output [spiral_model_style [spiral_model_tech_section $path cifoutput] $path cifoutput]
    set unit ""
    set cut ""
    set inside 0
    foreach words [dict get $output lines] {
        switch -- [lindex $words 0] {
            scalefactor {
                set unit 0.01
                if {[lindex $words end] eq "nanometers"} { set unit 0.001 }
                if {[lindex $words end] eq "angstroms"} { set unit 0.0001 }
            }
            layer - templayer {
                set inside [expr {[lindex $words 0] eq "layer"
                    && [tech::layer via4] in [split [lindex $words 2] ,]}]
            }
            squares - squares-grid {
                if {$inside && $cut eq ""} {
                    set cut [lrange $words 1 3]
                }
            }
        }
    }
    if {$unit eq "" || [llength $cut] != 3} {
        error "crescent: no via4 squares rule under a scalefactor in cifoutput style [dict get $output name] of $path"
    }
    foreach value $cut {
        if {![string is double -strict $value] || $value < 0} {
            error "crescent: via4 squares rule '$cut' in $path is not three sizes"
        }
    }
    lassign $cut border size space
    if {!($size > 0)} {
        error "crescent: via4 squares rule '$cut' in $path has no cut size"
    }
    dict set result cut [dict create border [expr {$border * $unit}] \
        size [expr {$size * $unit}] space [expr {$space * $unit}]]
    return $result
}

# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

proc crescent::spiral_coefficients {{section tt}} {
    set library [kit_model_section $section]
    set scale [kit_model_scale $library]
    set result [spiral_model_tech]
    dict set result section  $section
    dict set result library  [dict get $library file]
    dict set result scale    $scale
    dict set result m5       [spiral_model_resistor $library m5 $scale]
    dict set result m4       [spiral_model_resistor $library m4 $scale]
    dict set result via4     [spiral_model_resistor $library via4 $scale]
    foreach role {m5 m4} {
        if {![dict exists $result $role rsh]} {
            error "crescent: .model [tech::interconnect_model $role] is not a sheet resistor model"
        }
    }
    if {![dict exists $result via4 res]} {
        error "crescent: .model [tech::interconnect_model via4] is not a lumped resistor model"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Plane geometry
# -----------------------------------------------------------------------------

proc crescent::spiral_model_area {points} {
    set sum 0.0
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] x1 y1
        lassign [lindex $points [expr {($index + 1) % $count}]] x2 y2
        set sum [expr {$sum + $x1 * $y2 - $x2 * $y1}]
    }
    return [expr {abs($sum) / 2.0}]
}

proc crescent::spiral_model_perimeter {points} {
    set sum 0.0
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] x1 y1
        lassign [lindex $points [expr {($index + 1) % $count}]] x2 y2
        set sum [expr {$sum + hypot($x2 - $x1, $y2 - $y1)}]
    }
    return $sum
}

# Clips a simple polygon to a rectangle (Sutherland-Hodgman). The result of a
# concave polygon may hold zero-width bridges along the rectangle, which
# leave its area correct but not its perimeter.
proc crescent::spiral_model_clip {points rectangle} {
    lassign $rectangle x1 y1 x2 y2
    foreach {axis bound sign} [list 0 $x1 1 0 $x2 -1 1 $y1 1 1 $y2 -1] {
        set input $points
        set points {}
        set count [llength $input]
        for {set index 0} {$index < $count} {incr index} {
            set current  [lindex $input $index]
            set previous [lindex $input [expr {($index + $count - 1) % $count}]]
            set inside_now  [expr {$sign * ([lindex $current $axis] - $bound) >= 0}]
            set inside_then [expr {$sign * ([lindex $previous $axis] - $bound) >= 0}]
            if {$inside_now != $inside_then} {
                set from [lindex $previous $axis]
                set to   [lindex $current $axis]
                set t [expr {($bound - $from) / double($to - $from)}]
                lassign $previous px py
                lassign $current cx cy
                lappend points [list [expr {$px + $t * ($cx - $px)}] [expr {$py + $t * ($cy - $py)}]]
            }
            if {$inside_now} {
                lappend points $current
            }
        }
        if {[llength $points] == 0} {
            return {}
        }
    }
    return $points
}

# Length of the polygon's edges inside a rectangle. With strict set, pieces
# that run along the rectangle's sides are left out.
proc crescent::spiral_model_edges_in {points rectangle strict} {
    lassign $rectangle x1 y1 x2 y2
    set epsilon 1e-9
    set sum 0.0
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] ax ay
        lassign [lindex $points [expr {($index + 1) % $count}]] bx by
        # Liang-Barsky
        set low 0.0
        set high 1.0
        set dx [expr {$bx - $ax}]
        set dy [expr {$by - $ay}]
        set empty 0
        foreach {p q} [list [expr {-$dx}] [expr {$ax - $x1}] $dx [expr {$x2 - $ax}] \
                [expr {-$dy}] [expr {$ay - $y1}] $dy [expr {$y2 - $ay}]] {
            if {abs($p) < $epsilon} {
                if {$q < -$epsilon} { set empty 1 }
                continue
            }
            set t [expr {$q / $p}]
            if {$p < 0} {
                set low [expr {max($low, $t)}]
            } else {
                set high [expr {min($high, $t)}]
            }
        }
        if {$empty || $high - $low < $epsilon} { continue }
        set cx1 [expr {$ax + $low * $dx}]
        set cy1 [expr {$ay + $low * $dy}]
        set cx2 [expr {$ax + $high * $dx}]
        set cy2 [expr {$ay + $high * $dy}]
        if {$strict} {
            set along 0
            foreach {c1 c2 bound} [list $cx1 $cx2 $x1 $cx1 $cx2 $x2 $cy1 $cy2 $y1 $cy1 $cy2 $y2] {
                if {abs($c1 - $bound) < $epsilon && abs($c2 - $bound) < $epsilon} { set along 1 }
            }
            if {$along} { continue }
        }
        set sum [expr {$sum + hypot($cx2 - $cx1, $cy2 - $cy1)}]
    }
    return $sum
}

# 1 inside, 0 outside, -1 on an edge.
proc crescent::spiral_model_inside {x y points} {
    set epsilon 1e-9
    set inside 0
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] ax ay
        lassign [lindex $points [expr {($index + 1) % $count}]] bx by
        set cross [expr {($bx - $ax) * ($y - $ay) - ($by - $ay) * ($x - $ax)}]
        if {abs($cross) < $epsilon * max(1.0, hypot($bx - $ax, $by - $ay))
                && $x >= min($ax, $bx) - $epsilon && $x <= max($ax, $bx) + $epsilon
                && $y >= min($ay, $by) - $epsilon && $y <= max($ay, $by) + $epsilon} {
            return -1
        }
        if {($ay > $y) != ($by > $y)} {
            set crossing [expr {$ax + ($y - $ay) * ($bx - $ax) / double($by - $ay)}]
            if {$x < $crossing} {
                set inside [expr {!$inside}]
            }
        }
    }
    return $inside
}

# Length of a segment strictly inside a polygon.
proc crescent::spiral_model_segment_in {a b points} {
    lassign $a ax ay
    lassign $b bx by
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]
    set cuts {0.0 1.0}
    set count [llength $points]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] px py
        lassign [lindex $points [expr {($index + 1) % $count}]] qx qy
        set ex [expr {$qx - $px}]
        set ey [expr {$qy - $py}]
        set denominator [expr {$dx * $ey - $dy * $ex}]
        if {abs($denominator) < 1e-12} { continue }
        set t [expr {(($px - $ax) * $ey - ($py - $ay) * $ex) / $denominator}]
        set u [expr {(($px - $ax) * $dy - ($py - $ay) * $dx) / $denominator}]
        if {$t > 0 && $t < 1 && $u >= 0 && $u <= 1} {
            lappend cuts $t
        }
    }
    set cuts [lsort -real $cuts]
    set sum 0.0
    foreach t1 [lrange $cuts 0 end-1] t2 [lrange $cuts 1 end] {
        set middle [expr {($t1 + $t2) / 2.0}]
        if {[spiral_model_inside [expr {$ax + $middle * $dx}] [expr {$ay + $middle * $dy}] $points] == 1} {
            set sum [expr {$sum + ($t2 - $t1) * hypot($dx, $dy)}]
        }
    }
    return $sum
}

# Cuts that Magic writes into the via4 area of the pad. The area is sized as
# in spiral_draw, which does not return it.
proc crescent::spiral_model_cuts {geometry cut} {
    lassign [dict get $geometry pad_b] x1 y1 x2 y2
    set side [expr {max([tech::rule via4], min($x2 - $x1, $y2 - $y1) - 2 * [tech::rule m5_enc_via4])}]
    set side [snap [expr {$side - fmod($side, 2 * $tech::grid)}]]
    set border [dict get $cut border]
    set size   [dict get $cut size]
    set space  [dict get $cut space]
    set row [expr {int(floor(($side - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    if {$row < 1} {
        error "crescent: a via4 area of $side um holds no cut"
    }
    return [expr {$row * $row}]
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# Counted: the winding's met5 area and edge C to substrate, less the two
# terminal squares (plain met5 that extraction keeps on A and B) and less the
# part over the underpass, and the met5 to met4 area and edge C where the
# turns cross the underpass. Not counted: the coupling between turns, the
# lead, the pad and the underpass C to substrate, which stay with the
# terminals' nets.

proc crescent::spiral_model {parameters {temp 27} {section tt}} {
    set parameters [spiral_check $parameters]
    if {![string is double -strict $temp] || $temp < -273.15 || $temp > 1000} {
        error "crescent: spiral_model temperature '$temp' is not a temperature in degC"
    }
    return [spiral_model_evaluate $parameters [spiral_coefficients $section] $temp]
}

proc crescent::spiral_model_evaluate {parameters coefficients temp} {
    variable spiral_frequency
    variable kit_model_tnom
    set geometry [spiral_geometry $parameters]
    set width [dict get $parameters width]
    set pi [expr {acos(-1)}]

    set inductance [spiral_inductance $parameters]

    # series R of the kit devices at temp
    set delta [expr {$temp - $kit_model_tnom}]
    foreach role {m5 m4 via4} {
        set tc1 [dict get $coefficients $role tc1]
        set tc2 [dict get $coefficients $role tc2]
        set factor($role) [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }
    set m5 [dict get $coefficients m5]
    set m4 [dict get $coefficients m4]
    set body [dict get $geometry body_length]
    set rm5  [dict get $geometry rm5_length]
    lassign [dict get $geometry underpass] ux1 uy1 ux2 uy2
    set under_width  [expr {$ux2 - $ux1}]
    set under_length [expr {$uy2 - $uy1}]
    set cuts [spiral_model_cuts $geometry [dict get $coefficients cut]]

    set r_winding [spiral_model_sheet $m5 $width $body $factor(m5)]
    set r_rm5     [spiral_model_sheet $m5 $width $rm5 $factor(m5)]
    set r_under   [spiral_model_sheet $m4 $under_width $under_length $factor(m4)]
    set r_via     [expr {[dict get $coefficients via4 res] * $factor(via4) / $cuts}]
    set r_series  [expr {$r_winding + $r_under + $r_via}]

    # shunt C to substrate
    set outline   [dict get $geometry outline]
    set lead      [dict get $geometry lead_a]
    set underpass [dict get $geometry underpass]
    set pad       [dict get $geometry pad_b]
    set area [expr {[spiral_model_area $outline]
        - [spiral_model_area [spiral_model_clip $outline $lead]]
        - [spiral_model_area [spiral_model_clip $outline $underpass]]}]
    set perimeter [expr {[spiral_model_perimeter $outline]
        - [spiral_model_edges_in $outline $lead 0]
        - [spiral_model_edges_in $outline $underpass 0]}]
    set c_shunt [expr {[dict get $coefficients area] * $area
        + [dict get $coefficients perimeter] * $perimeter}]

    # overlap C where the turns cross the underpass below the pad
    lassign $pad px1 py1 px2 py2
    set crossing [list $ux1 $uy1 $ux2 $py1]
    set overlap_area [spiral_model_area [spiral_model_clip $outline $crossing]]
    set edge_over [spiral_model_edges_in $outline $crossing 1]
    set edge_under 0.0
    foreach side [list [list $ux1 $uy1 $ux1 $py1] [list $ux2 $uy1 $ux2 $py1] [list $ux1 $uy1 $ux2 $uy1]] {
        lassign $side x1 y1 x2 y2
        set edge_under [expr {$edge_under + [spiral_model_segment_in [list $x1 $y1] [list $x2 $y2] $outline]}]
    }
    set c_overlap [expr {[dict get $coefficients overlap] * $overlap_area
        + [dict get $coefficients over] * $edge_over
        + [dict get $coefficients under] * $edge_under}]

    # SRF with B grounded: C at A is half the shunt C and the overlap C
    set c_srf [expr {$c_overlap + $c_shunt / 2.0}]
    set srf   [expr {1.0 / (2 * $pi * sqrt($inductance * $c_srf))}]
    set q     [expr {2 * $pi * $spiral_frequency * $inductance / $r_series}]

    return [dict create \
        parameters       $parameters     \
        section          [dict get $coefficients section] \
        temp             $temp           \
        l                $inductance     \
        r_winding        $r_winding      \
        r_rm5            $r_rm5          \
        r_underpass      $r_under        \
        r_via            $r_via          \
        r_series         $r_series       \
        c_shunt          $c_shunt        \
        c_a              [expr {$c_shunt / 2.0}] \
        c_b              [expr {$c_shunt / 2.0}] \
        c_overlap        $c_overlap      \
        c_srf            $c_srf          \
        srf              $srf            \
        frequency        $spiral_frequency \
        q                $q              \
        winding_width    $width          \
        winding_length   $body           \
        rm5_length       $rm5            \
        underpass_width  $under_width    \
        underpass_length $under_length   \
        via_cuts         $cuts           \
        shunt_area       $area           \
        shunt_perimeter  $perimeter      \
        overlap_area     $overlap_area   \
        overlap_m5_edge  $edge_over      \
        overlap_m4_edge  $edge_under     \
    ]
}

# ngspice r model: R = rsh (l - 2 short) / (w - 2 dw) at the temperature factor.
proc crescent::spiral_model_sheet {coefficients width length factor} {
    set effective_width  [expr {$width - 2 * [dict get $coefficients dw]}]
    set effective_length [expr {$length - 2 * [dict get $coefficients short]}]
    if {$effective_width <= 0 || $effective_length <= 0} {
        error "crescent: [dict get $coefficients model] at w = $width um, l = $length um has no effective size"
    }
    return [expr {[dict get $coefficients rsh] * $effective_length / $effective_width * $factor}]
}

# -----------------------------------------------------------------------------
# Subcircuit
# -----------------------------------------------------------------------------

proc crescent::spiral_subckt {name parameters} {
    if {![regexp {^[A-Za-z_][\w]*$} $name]} {
        error "crescent: '$name' is not a subcircuit name"
    }
    set model [spiral_model $parameters]
    set parameters [dict get $model parameters]
    set m5  [tech::interconnect_model m5]
    set m4  [tech::interconnect_model m4]
    set via [tech::interconnect_model via4]

    set lines {}
    lappend lines "* $name: pi model of a met5 spiral of [dict get $parameters turns] turns,\
        [dict get $parameters diameter] um diameter, [dict get $parameters width] um width\
        and [dict get $parameters spacing] um spacing"
    lappend lines "* The model ignores substrate loss and skin effect."
    lappend lines "* The kit has no inductor model, so L1 is an ideal inductor."
    lappend lines ".subckt $name A B SUB"
    lappend lines [format "L1 A  n1  %.6e" [dict get $model l]]
    lappend lines [format "R1 n1 n2  %s w=%s l=%s" $m5 \
        [spiral_model_length [dict get $model winding_width]] \
        [spiral_model_length [dict get $model winding_length]]]
    lappend lines [format "R2 n2 n3  %s m=%d" $via [dict get $model via_cuts]]
    lappend lines [format "R3 n3 B   %s w=%s l=%s" $m4 \
        [spiral_model_length [dict get $model underpass_width]] \
        [spiral_model_length [dict get $model underpass_length]]]
    lappend lines [format "C1 A  SUB %.6e" [dict get $model c_a]]
    lappend lines [format "C2 B  SUB %.6e" [dict get $model c_b]]
    lappend lines [format "C3 A  B   %.6e" [dict get $model c_overlap]]
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc crescent::spiral_model_length {value} {
    set text [format %.4f $value]
    return [string trimright [string trimright $text 0] .]
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
# Widths stop at 12 um by default because the DC Q keeps rising with width,
# while the current crowding at the edges that limits a wide track at
# 2.44 GHz is not modelled. The spacing stays at 2 um for the same reason,
# since the coupling between turns is not modelled either.

proc crescent::spiral_for {target max_diameter {options {}}} {
    set settings [dict create \
        tolerance  0.01          \
        widths     {4 6 8 10 12} \
        spacings   {2.0}         \
        max_turns  [dict get [spiral_maxima] turns] \
        temp       27            \
        section    tt            \
    ]
    set settings [merge_settings spiral_for option $settings $options]
    dict with settings {}

    if {![string is double -strict $target] || !($target > 0) || $target > 1e-6} {
        error "crescent: spiral_for target '$target' is not an inductance in H"
    }
    if {![string is double -strict $max_diameter] || !($max_diameter > 0)} {
        error "crescent: spiral_for diameter bound '$max_diameter' is not a size in um"
    }
    if {![string is double -strict $tolerance] || !($tolerance > 0) || $tolerance >= 0.5} {
        error "crescent: spiral_for tolerance '$tolerance' is not a fraction"
    }
    require_integer  spiral_for max_turns $max_turns
    require_at_least spiral_for max_turns $max_turns 1
    require_at_most  spiral_for max_turns $max_turns [dict get [spiral_maxima] turns]
    foreach width $widths {
        require_at_least spiral_for width $width [tech::rule m5_width]
        require_on_grid  spiral_for width $width
    }
    foreach spacing $spacings {
        require_at_least spiral_for spacing $spacing [tech::rule m5_space]
        require_on_grid  spiral_for spacing $spacing
    }

    set coefficients [spiral_coefficients $section]
    set best ""
    set count 0
    for {set turns 1} {$turns <= $max_turns} {incr turns} {
        foreach width $widths {
            foreach spacing $spacings {
                set smallest [expr {int(floor(2 * $turns * $width + 2 * ($turns - 1) * $spacing)) + 1}]
                for {set diameter $smallest} {$diameter <= $max_diameter} {incr diameter} {
                    set shape [dict create turns $turns diameter $diameter width $width spacing $spacing]
                    set inductance [spiral_inductance $shape]
                    if {$inductance > $target * (1 + $tolerance)} { break }
                    if {$inductance < $target * (1 - $tolerance)} { continue }
                    if {[catch {spiral_check $shape} parameters]} { continue }
                    incr count
                    set model [spiral_model_evaluate $parameters $coefficients $temp]
                    set q [dict get $model q]
                    if {$best eq "" || $q > [dict get $best q] + 1e-9
                            || (abs($q - [dict get $best q]) <= 1e-9
                                && $diameter < [dict get $best shape diameter])} {
                        set best [dict create q $q shape $shape]
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error [format "crescent: no spiral within %g %% of %.4g nH fits a %s um diameter (1 to %d turns, widths %s um, spacings %s um)" \
            [expr {100 * $tolerance}] [expr {$target * 1e9}] $max_diameter $max_turns $widths $spacings]
    }
    return [dict get $best shape]
}
