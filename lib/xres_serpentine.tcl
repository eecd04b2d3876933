# =============================================================================
# xres_serpentine.tcl      res_xhigh_po serpentine primitive and its model
# =============================================================================

namespace eval crescent {
    # An empty path selects the kit's combined library under PDK_ROOT.
    variable xres_model_library ""

    # parsed model libraries, by file and section
    variable xres_model_cache [dict create]
}

proc crescent::xres_serpentine_defaults {} {
    return [dict create \
        device    res_xhigh_po \
        width     0.69         \
        length    10.0         \
        segments  2            \
    ]
}

# Design bounds. 50 segments of 100 um at the narrowest width come to about
# 37 Mohm, far beyond any bias resistor of the blocks.
proc crescent::xres_serpentine_maxima {} {
    return [dict create \
        length    100.0 \
        segments  50    \
    ]
}

proc crescent::xres_serpentine_check {parameters} {
    set parameters [params xres_serpentine $parameters]
    set device [require_known xres_serpentine device [dict get $parameters device] resistors resistor]
    set maxima [xres_serpentine_maxima]

    dict set parameters width [xres_kit_width $device [dict get $parameters width]]
    set length [dict get $parameters length]
    require_at_least xres_serpentine length $length [xres_min_length $device]
    require_at_most  xres_serpentine length $length [dict get $maxima length]
    require_on_grid  xres_serpentine length $length
    set segments [dict get $parameters segments]
    require_integer  xres_serpentine segments $segments
    require_at_least xres_serpentine segments $segments 1
    require_at_most  xres_serpentine segments $segments [dict get $maxima segments]
    return $parameters
}

# The kit width that a value names, as the kit writes it.
proc crescent::xres_kit_width {device value} {
    require_number xres_serpentine width $value
    foreach width [dict get $device widths] {
        if {abs($value - $width) < 1e-6} {
            return $width
        }
    }
    error "crescent: xres_serpentine parameter width = $value is not a kit width ([dict get $device widths])"
}

# The kit's lmin, or a drawn body as long as Magic's minimum resistor
# width, whichever is longer.
proc crescent::xres_min_length {device} {
    set drawn [expr {[tech::rule xres_width] + [dict get $device extract_offset]}]
    return [snap [expr {max([dict get $device lmin], $drawn)}]]
}

# Kit device of one segment (sky130_fd_pr__res_xhigh_po_0p69).
proc crescent::xres_serpentine_model_name {parameters} {
    set device [tech::resistor [dict get $parameters device]]
    return "[dict get $device model]_[size_tag [dict get $parameters width]]"
}

proc crescent::xres_serpentine_name {parameters} {
    set name "crescent_xres"
    append name "_w[size_tag [dict get $parameters width]]"
    append name "_l[size_tag [dict get $parameters length]]"
    append name "_n[dict get $parameters segments]"
    set defaults [xres_serpentine_defaults]
    if {[dict get $parameters device] ne [dict get $defaults device]} {
        append name "_[dict get $parameters device]"
    }
    return $name
}

proc crescent::xres_serpentine_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_xres_w${size}_l${size}_n(\[0-9\]+)(?:_(\[a-z0-9_\]+))?\$"
    if {![regexp $pattern $name -> width length segments device]} {
        error "crescent: '$name' is not an xres_serpentine cell name"
    }
    set overrides [list width [string map {p .} $width] \
        length [string map {p .} $length] segments $segments]
    if {$device ne ""} {
        lappend overrides device $device
    }
    set parameters [xres_serpentine_check $overrides]
    if {[xres_serpentine_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([xres_serpentine_name $parameters])"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Segment i is vertical, at x = i (width + space). Its body runs between two
# contact areas of the full segment width, each as long as the kit's 2.0 um
# contact slot and its li enclosure. The kit's l of a segment reaches the
# slot edges, so the drawn body is l less the extract offset. Segment i joins
# segment i + 1 at the top when i is even and at the bottom when i is odd.
# P is the bottom contact of the first segment and N the free contact of the
# last.

proc crescent::xres_serpentine_geometry {parameters} {
    set device   [tech::resistor [dict get $parameters device]]
    set width    [dict get $parameters width]
    set length   [dict get $parameters length]
    set segments [dict get $parameters segments]

    set contact [tech::rule xres_contact_length]
    set space   [tech::rule xres_space]
    set body    [snap [expr {$length - [dict get $device extract_offset]}]]
    set pitch   [snap [expr {$width + $space}]]
    set top     [snap [expr {2 * $contact + $body}]]
    set upper   [snap [expr {$contact + $body}]]

    set bodies   {}
    set contacts {}
    for {set index 0} {$index < $segments} {incr index} {
        set x1 [snap [expr {$index * $pitch}]]
        set x2 [snap [expr {$x1 + $width}]]
        lappend bodies   [list $x1 $contact $x2 $upper]
        lappend contacts [list $x1 0 $x2 $contact] [list $x1 $upper $x2 $top]
    }

    set joints {}
    for {set index 0} {$index < $segments - 1} {incr index} {
        set x1 [snap [expr {$index * $pitch + $width}]]
        set x2 [snap [expr {($index + 1) * $pitch}]]
        if {$index % 2} {
            lappend joints [list $x1 0 $x2 $contact]
        } else {
            lappend joints [list $x1 $upper $x2 $top]
        }
    }

    # an odd count ends at the top
    set last [expr {2 * ($segments - 1) + $segments % 2}]
    return [dict create \
        body_length $body  \
        pitch       $pitch \
        height      $top   \
        bodies      $bodies \
        contacts    $contacts \
        joints      $joints \
        port_p      [lindex $contacts 0] \
        port_n      [lindex $contacts $last] \
    ]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::xres_serpentine_draw {overrides} {
    set parameters [xres_serpentine_check $overrides]
    set name [xres_serpentine_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device [tech::resistor [dict get $parameters device]]
    set geometry [xres_serpentine_geometry $parameters]
    set body    [dict get $device body]
    set contact [dict get $device contact]

    # segments; the contact type carries its own li
    foreach box [dict get $geometry bodies] {
        rect $body {*}$box
    }
    foreach box [dict get $geometry contacts] {
        rect $contact {*}$box
    }

    # li joints
    foreach box [dict get $geometry joints] {
        rect li {*}$box
    }

    # ports on met1 over the two free contacts
    set m1_enc     [tech::rule m1_enc_mcon]
    set m1_enc_end [tech::rule m1_enc_mcon_end]
    set inset [expr {max($m1_enc, $m1_enc_end)}]
    foreach port {P N} key {port_p port_n} {
        lassign [dict get $geometry $key] x1 y1 x2 y2
        rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect m1 $x1 $y1 $x2 $y2
        pin $port m1 $x1 $y1 $x2 $y2
    }

    return [end_cell $name]
}

# The serpentine is drawn without a ring. To place it inside guard_ring, this
# clearance keeps the tap at the resistor's spacing to diffusion (poly.9).
proc crescent::xres_serpentine_ring_clearance {} {
    set clearance [guard_ring_min_clearance [guard_ring_min_width]]
    return [snap_up [expr {max($clearance, [tech::rule xres_diff_space])}]]
}

# -----------------------------------------------------------------------------
# Kit model library
# -----------------------------------------------------------------------------
# The .lib section is read with every file that it includes, at any depth and
# each file once. Comment lines and ';' comments are removed before
# continuation lines are joined, as ngspice does, because a ';' comment on a
# continued .param would otherwise swallow the lines after it.

proc crescent::xres_model_file {} {
    variable xres_model_library
    if {$xres_model_library ne ""} {
        return $xres_model_library
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "crescent: PDK_ROOT is not set, so the kit's resistor models cannot be read"
    }
    return [file join $::env(PDK_ROOT) {*}$tech::model_library]
}

proc crescent::xres_model_read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "crescent: cannot read the kit model file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text "\n[string map {\r ""} $text]"
    regsub -all {\n[ \t]*\*[^\n]*} $text "" text
    regsub -all {;[^\n]*} $text "" text
    regsub -all {\n[ \t]*(?=\n)} $text "" text
    regsub -all {\n[ \t]*\+} $text " " text
    return $text
}

# Splits a text into the lines outside any subcircuit and a dictionary of
# subcircuit bodies by lower-case name. A name defined twice is kept twice.
proc crescent::xres_model_split {text path} {
    set outside {}
    set subckts [dict create]
    set depth 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            if {$depth == 0} {
                set name [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
                set body [list $line]
            } else {
                lappend body $line
            }
            incr depth
            continue
        }
        if {$depth > 0} {
            lappend body $line
            if {$word eq ".ends"} {
                incr depth -1
                if {$depth == 0} {
                    dict lappend subckts $name [join $body \n]
                }
            }
            continue
        }
        lappend outside $line
    }
    if {$depth > 0} {
        error "crescent: subcircuit $name in $path has no .ends"
    }
    return [list [join $outside \n] $subckts]
}

proc crescent::xres_model_section {{section tt}} {
    variable xres_model_cache
    if {![regexp {^\w+$} $section]} {
        error "crescent: '$section' is not a model library section name"
    }
    set library [file normalize [xres_model_file]]
    set key [list $library $section]
    if {[dict exists $xres_model_cache $key]} {
        return [dict get $xres_model_cache $key]
    }

    # the section of the top file
    set text [xres_model_read $library]
    set lower [string tolower "$text\n"]
    set head [regexp -inline -indices "\n\\.lib\[ \t\]+[string tolower $section]\[ \t\]*\n" $lower]
    if {$head eq ""} {
        error "crescent: no section '.lib $section' in $library"
    }
    set first [expr {[lindex $head 0 1] + 1}]
    set last [string first "\n.endl" $lower $first]
    if {$last < 0} {
        error "crescent: section '.lib $section' in $library has no .endl"
    }

    # included files, depth first in the order ngspice reads them
    set raw {}
    set subckts [dict create]
    set seen {}
    set pending [list [list [string range $text $first $last] $library 0]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item body path depth
        if {$depth > 12} {
            error "crescent: includes nest too deeply at $path"
        }
        lassign [xres_model_split $body $path] outside found
        lappend raw $outside
        dict for {name bodies} $found {
            foreach text $bodies {
                dict lappend subckts $name [list $text $path]
            }
        }
        set children {}
        foreach line [split $outside \n] {
            if {[regexp -nocase {^\s*\.lib\s} $line]} {
                error "crescent: $path holds a nested '[string trim $line]', which the model reader does not follow"
            }
            if {![regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> name]} {
                continue
            }
            set child [file normalize [file join [file dirname $path] $name]]
            if {$child in $seen} {
                continue
            }
            lappend seen $child
            lappend children [list [xres_model_read $child] $child [expr {$depth + 1}]]
        }
        set pending [concat $children $pending]
    }

    set result [dict create \
        name    $section \
        file    $library \
        raw     $raw \
        texts   [lmap text $raw {spiral_model_params $text}] \
        subckts $subckts \
    ]
    dict set xres_model_cache $key $result
    return $result
}

# Body of the one subcircuit of that name, with the file that holds it.
proc crescent::xres_model_subckt {section name} {
    set key [string tolower $name]
    set where "'.lib [dict get $section name]' of [dict get $section file]"
    if {![dict exists $section subckts $key]} {
        error "crescent: no subcircuit $name in $where"
    }
    set found [dict get $section subckts $key]
    if {[llength $found] != 1} {
        error "crescent: subcircuit $name is defined [llength $found] times in $where"
    }
    return [lindex $found 0]
}

# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------
# The kit's generic device has a body rbody0 = rs leff / wc and two heads
# rhead0 = h / (wc + wh), with leff = l - dl, weff = w - dw + 2 polycd and
# wc = weff - kc max(wk - w, 0). The form is checked before the numbers are
# taken, so that each one means what the model assumes.

proc crescent::xres_coefficients {device width {section tt}} {
    set resistor [tech::resistor $device]
    set width [xres_kit_width $resistor $width]
    set library [xres_model_section $section]
    set generic [dict get $resistor model]
    set name "${generic}_[size_tag $width]"

    # the sized device places the generic one at its width
    lassign [xres_model_subckt $library $name] wrapper wrapper_file
    set placed {}
    foreach line [lrange [split $wrapper \n] 1 end] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {[string match -nocase x* [lindex $words 0]]} {
            lappend placed $words
        }
    }
    if {[llength $placed] != 1} {
        error "crescent: subcircuit $name in $wrapper_file places [llength $placed] devices, expected one $generic"
    }
    set words [lindex $placed 0]
    set settings [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set settings [string tolower $key] $value
        }
    }
    if {[lsearch -exact -nocase $words $generic] < 0
            || ![dict exists $settings w] || ![dict exists $settings l]
            || ![string is double -strict [dict get $settings w]]
            || abs([dict get $settings w] - $width) > 1e-9
            || [string tolower [dict get $settings l]] ne "l"} {
        error "crescent: subcircuit $name in $wrapper_file does not place $generic at w = $width and its own l"
    }

    # the generic device
    lassign [xres_model_subckt $library $generic] body body_file
    set compact [string tolower [regsub -all {\s+} $body ""]]
    set number {([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)}
    set form "crescent: subcircuit $generic in $body_file does not have the expected form"
    if {![regexp "leff=\\{l-$number\\}" $compact -> dl]
            || ![regexp "weff=\\{w-$number\\+2\\*(\\w+)\\}" $compact -> dw polycd_name]
            || ![regexp "rhead0=\\{$number/\\(weff-$number\\*max\\($number-w,0\\)\\+$number\\)\\}" \
                    $compact -> head kc wk wh]
            || ![regexp "rbody0=\\{(\\w+)\\*leff/\\(weff-$number\\*max\\($number-w,0\\)\\)\\}" \
                    $compact -> rs_name kc_body wk_body]
            || $kc != $kc_body || $wk != $wk_body} {
        error "$form rbody0 = rs leff / wc and rhead0 = h / (wc + wh)"
    }
    set mismatch {\(1\+[\w*]*\*mc_mm_switch\*[\w*]*agauss\([^()]*\)/sqrt\([\w*]+\)\)}
    if {![regexp "rhead=\\{rhead0\\*(\\w+)\\*$mismatch\\}" $compact -> head_factor_name]
            || ![regexp "rbody=\\{rbody0\\*$mismatch\\}" $compact]} {
        error "$form rhead = rhead0 f (1 + mismatch) and rbody = rbody0 (1 + mismatch)"
    }
    set elements [xres_model_elements $body $body_file $generic]

    # values of the section
    set values [dict create]
    foreach {key parameter} [list rs $rs_name head_factor $head_factor_name \
            polycd $polycd_name mc_mm_switch mc_mm_switch] {
        dict set values $key [mim_parameter_value $library $parameter]
    }
    if {[dict get $values mc_mm_switch] != 0} {
        error "crescent: mc_mm_switch = [dict get $values mc_mm_switch] in '.lib $section'; the model is nominal"
    }
    set rs [dict get $values rs]
    if {!($rs > 100) || $rs > 1e5} {
        error "crescent: $rs_name = $rs ohm/sq is not a plausible poly sheet resistance"
    }
    set head_factor [dict get $values head_factor]
    if {!($head_factor > 0.5) || $head_factor > 2} {
        error "crescent: $head_factor_name = $head_factor is not a plausible head factor"
    }
    if {$dl < 0 || $dl > 1 || $dw < 0 || $dw > 1 || $kc > 1 || $wh > 10 || !($head > 0)} {
        error "crescent: $generic offsets (leff l - $dl, weff w - $dw, kc $kc, wh $wh, h $head) are not plausible"
    }

    # temperature coefficients of the two resistor models in the subcircuit
    set temperature [dict create]
    foreach part {body head} {
        dict set temperature $part \
            [xres_model_card $library $body $body_file [dict get $elements $part]]
    }

    return [dict create \
        device           $device \
        model            $name \
        width            $width \
        section          $section \
        library          [dict get $library file] \
        rs               $rs \
        rs_name          $rs_name \
        head             $head \
        head_factor      $head_factor \
        head_factor_name $head_factor_name \
        dl               $dl \
        dw               $dw \
        polycd           [dict get $values polycd] \
        polycd_name      $polycd_name \
        kc               $kc \
        wk               $wk \
        wh               $wh \
        body_tc          [dict get $temperature body] \
        head_tc          [dict get $temperature head] \
        wrapper_file     $wrapper_file \
        generic_file     $body_file \
    ]
}

# The resistors of the generic device: a head from r0 to t1, the body from
# t1 to t2 and a head from t2 to r1. The body's value is rbody times a
# voltage factor that is 1 at zero bias.
proc crescent::xres_model_elements {body path generic} {
    set heads {}
    set bodies {}
    foreach line [lrange [split $body \n] 1 end] {
        if {![string match -nocase r* [string trim $line]]} {
            continue
        }
        set pattern {^\s*(r\w*)\s+(\S+)\s+(\S+)\s+(\w+)\s+r\s*=\s*\{(.*)\}\s*$}
        if {![regexp -nocase $pattern $line -> element node1 node2 model value]} {
            error "crescent: resistor line '[string trim $line]' of $generic in $path cannot be read"
        }
        set nodes [lsort [string tolower [list $node1 $node2]]]
        set value [string tolower [regsub -all {\s+} $value ""]]
        set model [string tolower $model]
        if {$value eq "rhead"} {
            lappend heads [list $nodes $model]
        } elseif {[regexp {^rbody\*\(1-(\w+)\+\1\*sqrt\(1\+\(} $value]} {
            lappend bodies [list $nodes $model]
        } else {
            error "crescent: resistor $element of $generic in $path has the value '$value', neither rhead nor the body form"
        }
    }
    set head_nodes [lsort [lmap head $heads {lindex $head 0}]]
    if {[llength $bodies] != 1 || [lindex $bodies 0 0] ne {t1 t2}
            || $head_nodes ne {{r0 t1} {r1 t2}}
            || [lindex $heads 0 1] ne [lindex $heads 1 1]} {
        error "crescent: $generic in $path is not a body from t1 to t2 between heads from r0 and to r1"
    }
    return [dict create body [lindex $bodies 0 1] head [lindex $heads 0 1]]
}

# tc1, tc2 and tnom of a resistor model card inside a subcircuit body.
proc crescent::xres_model_card {section body path model} {
    set cards [regexp -all -inline -line -nocase \
        "^\\s*\\.model\\s+[regsub -all {\W} $model {\\&}]\\s+r\\s+(.*)\$" $body]
    if {[llength $cards] != 2} {
        error "crescent: expected one '.model $model r' card in $path, found [expr {[llength $cards] / 2}]"
    }
    if {[catch {spiral_model_assignments [lindex $cards 1]} pairs]} {
        error "crescent: .model $model in $path cannot be read ($pairs)"
    }
    set result [dict create model $model]
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $pairs $name]} {
            error "crescent: .model $model in $path has no $name"
        }
        set text [dict get $pairs $name]
        regexp {^\{(.*)\}$} $text -> text
        dict set result $name [spiral_model_value $section $text "$model $name"]
    }
    if {abs([dict get $result tc1]) > 0.1 || abs([dict get $result tc2]) > 1e-3
            || [dict get $result tnom] < -60 || [dict get $result tnom] > 200} {
        error "crescent: .model $model tc1 = [dict get $result tc1], tc2 = [dict get $result tc2], tnom = [dict get $result tnom] are not plausible"
    }
    return $result
}

# rsh in ohm/sq and dw in um of the li joints, from the kit's li resistor.
proc crescent::xres_li_coefficients {section} {
    set model [tech::interconnect_model li]
    set card [spiral_model_card $section $model]
    if {[dict get $card type] ne "r"} {
        error "crescent: .model $model is of type [dict get $card type], not an r model"
    }
    set values [dict get $card values]
    set result [dict create model $model]
    foreach name {rsh dw tc1 tc2} {
        if {![dict exists $values $name]} {
            error "crescent: .model $model has no '$name'"
        }
        dict set result $name [spiral_model_value $section [dict get $values $name] "$model $name"]
    }
    dict set result dw [expr {[dict get $result dw] / [spiral_model_scale $section]}]
    if {!([dict get $result rsh] > 0) || [dict get $result rsh] > 100.0
            || abs([dict get $result dw]) > 1.0} {
        error "crescent: $model rsh = [dict get $result rsh] ohm/sq, dw = [dict get $result dw] um are not plausible for li"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Resistance model
# -----------------------------------------------------------------------------
# Each segment is the kit device at zero bias: its body and two heads. The
# heads follow their model's tc1 and tc2 about its tnom. The body does not,
# because its value depends on the device voltages, so ngspice 45 makes it a
# behavioural resistor and drops the model card's tc1 and tc2; the model does
# the same, so that it matches every bench that holds the kit device. The li
# between the contact areas of two joined segments adds its own R; the li
# over a contact belongs to the kit's head.

proc crescent::xres_serpentine_figures {parameters {temp 27} {section tt}} {
    set parameters [xres_serpentine_check $parameters]
    if {![string is double -strict $temp] || $temp < -273.15 || $temp > 1000} {
        error "crescent: xres_serpentine temperature '$temp' is not a temperature in degC"
    }
    set coefficients [xres_coefficients [dict get $parameters device] \
        [dict get $parameters width] $section]
    set li [xres_li_coefficients [xres_model_section $section]]
    return [xres_serpentine_evaluate $parameters $coefficients $li $temp]
}

proc crescent::xres_serpentine_evaluate {parameters coefficients li temp} {
    variable spiral_tnom
    set width    [dict get $parameters width]
    set length   [dict get $parameters length]
    set segments [dict get $parameters segments]
    dict with coefficients {}

    set leff [expr {$length - $dl}]
    set weff [expr {$width - $dw + 2 * $polycd}]
    set wc   [expr {$weff - $kc * max($wk - $width, 0.0)}]
    if {$leff <= 0 || $wc <= 0} {
        error "crescent: $model at w = $width um, l = $length um has no effective size"
    }

    set delta [expr {$temp - [dict get $head_tc tnom]}]
    set head_temp [expr {1.0 + [dict get $head_tc tc1] * $delta + [dict get $head_tc tc2] * $delta * $delta}]
    set r_body [expr {$rs * $leff / $wc}]
    set r_head [expr {$head / ($wc + $wh) * $head_factor * $head_temp}]
    set r_segment [expr {$r_body + 2 * $r_head}]

    set gap     [tech::rule xres_space]
    set contact [tech::rule xres_contact_length]
    set delta   [expr {$temp - $spiral_tnom}]
    set li_temp [expr {1.0 + [dict get $li tc1] * $delta + [dict get $li tc2] * $delta * $delta}]
    set r_joint [expr {[dict get $li rsh] * $gap / ($contact - 2 * [dict get $li dw]) * $li_temp}]

    set r_devices [expr {$segments * $r_segment}]
    set r_joints  [expr {($segments - 1) * $r_joint}]
    return [dict create \
        parameters $parameters \
        model      $model \
        section    [dict get $coefficients section] \
        temp       $temp \
        leff       $leff \
        weff       $weff \
        wc         $wc \
        r_body     $r_body \
        r_head     $r_head \
        r_segment  $r_segment \
        r_devices  $r_devices \
        r_joint    $r_joint \
        r_joints   $r_joints \
        r_total    [expr {$r_devices + $r_joints}] \
    ]
}

proc crescent::xres_serpentine_resistance {parameters {temp 27} {section tt}} {
    return [dict get [xres_serpentine_figures $parameters $temp $section] r_total]
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
# For each segment count the length that meets the target is solved, snapped
# to the grid and checked. The fewest segments whose outline is at most
# aspect times as tall as it is wide are returned, or else the count that
# comes closest. Every segment costs two contact areas, so more segments than
# that only add area.

proc crescent::xres_serpentine_for {target width {options {}}} {
    set settings [dict create \
        device       res_xhigh_po \
        tolerance    0.01         \
        max_segments 50           \
        max_length   50.0         \
        aspect       3.0          \
        temp         27           \
        section      tt           \
    ]
    if {[llength $options] % 2} {
        error "crescent: xres_serpentine_for options must be name value pairs"
    }
    dict for {key value} $options {
        if {![dict exists $settings $key]} {
            error "crescent: xres_serpentine_for has no option '$key'"
        }
        dict set settings $key $value
    }
    dict with settings {}

    if {![string is double -strict $target] || !($target > 0) || $target > 1e9} {
        error "crescent: xres_serpentine_for target '$target' is not a resistance in ohm"
    }
    if {![string is double -strict $tolerance] || !($tolerance > 0) || $tolerance >= 0.5} {
        error "crescent: xres_serpentine_for tolerance '$tolerance' is not a fraction"
    }
    if {![string is double -strict $aspect] || !($aspect >= 1)} {
        error "crescent: xres_serpentine_for aspect '$aspect' is not a ratio of at least 1"
    }
    require_integer  xres_serpentine_for max_segments $max_segments
    require_at_least xres_serpentine_for max_segments $max_segments 1
    set resistor [tech::resistor $device]
    require_at_least xres_serpentine_for max_length $max_length [xres_min_length $resistor]
    set width [xres_kit_width $resistor $width]

    set coefficients [xres_coefficients $device $width $section]
    set li [xres_li_coefficients [xres_model_section $section]]
    set lmin [xres_min_length $resistor]
    set space [tech::rule xres_space]

    # R is linear in l for a given count: R = n (a l + b) + (n - 1) r_joint
    set probe  [xres_serpentine_evaluate [xres_serpentine_check [list device $device \
        width $width length $lmin segments 1]] $coefficients $li $temp]
    set longer [xres_serpentine_evaluate [xres_serpentine_check [list device $device \
        width $width length [expr {$lmin + 1.0}] segments 1]] $coefficients $li $temp]
    set slope  [expr {[dict get $longer r_segment] - [dict get $probe r_segment]}]
    set offset [expr {[dict get $probe r_segment] - $slope * $lmin}]
    set joint  [dict get $probe r_joint]

    set best ""
    for {set segments 1} {$segments <= $max_segments} {incr segments} {
        set per_segment [expr {($target - ($segments - 1) * $joint) / $segments}]
        set length [snap [expr {($per_segment - $offset) / $slope}]]
        set length [expr {min(max($length, $lmin), $max_length)}]
        set parameters [xres_serpentine_check [list device $device width $width \
            length $length segments $segments]]
        set figures [xres_serpentine_evaluate $parameters $coefficients $li $temp]
        if {abs([dict get $figures r_total] / $target - 1.0) > $tolerance} {
            continue
        }
        set geometry [xres_serpentine_geometry $parameters]
        set outline_x [expr {$segments * [dict get $geometry pitch] - $space}]
        set ratio [expr {[dict get $geometry height] / $outline_x}]
        if {$ratio <= $aspect + 1e-9} {
            return $parameters
        }
        if {$best eq "" || $ratio < [dict get $best ratio]} {
            set best [dict create ratio $ratio parameters $parameters]
        }
    }
    if {$best eq ""} {
        error [format "crescent: no %s serpentine within %g %% of %g ohm at w = %s um (1 to %d segments of %s to %s um)" \
            $device [expr {100 * $tolerance}] $target $width $max_segments $lmin $max_length]
    }
    return [dict get $best parameters]
}
