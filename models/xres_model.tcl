# =============================================================================
# xres_model.tcl           resistance model of the res_xhigh_po serpentine
# =============================================================================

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
    set library [kit_model_section $section]
    set generic [dict get $resistor model]
    set name "${generic}_[size_tag $width]"

    # the sized device places the generic one at its width
    lassign [kit_model_subckt $library $name] wrapper wrapper_file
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
    lassign [kit_model_subckt $library $generic] body body_file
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
        dict set values $key [kit_model_parameter $library $parameter]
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
    if {[catch {kit_model_assignments [lindex $cards 1]} pairs]} {
        error "crescent: .model $model in $path cannot be read ($pairs)"
    }
    set result [dict create model $model]
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $pairs $name]} {
            error "crescent: .model $model in $path has no $name"
        }
        set text [dict get $pairs $name]
        regexp {^\{(.*)\}$} $text -> text
        dict set result $name [kit_model_value $section $text "$model $name"]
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
    set card [kit_model_card $section $model]
    if {[dict get $card type] ne "r"} {
        error "crescent: .model $model is of type [dict get $card type], not an r model"
    }
    set values [dict get $card values]
    set result [dict create model $model]
    foreach name {rsh dw tc1 tc2} {
        if {![dict exists $values $name]} {
            error "crescent: .model $model has no '$name'"
        }
        dict set result $name [kit_model_value $section [dict get $values $name] "$model $name"]
    }
    dict set result dw [expr {[dict get $result dw] / [kit_model_scale $section]}]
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
    set li [xres_li_coefficients [kit_model_section $section]]
    return [xres_serpentine_evaluate $parameters $coefficients $li $temp]
}

proc crescent::xres_serpentine_evaluate {parameters coefficients li temp} {
    variable kit_model_tnom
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
    set delta   [expr {$temp - $kit_model_tnom}]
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
    set settings [merge_settings xres_serpentine_for option $settings $options]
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
    set li [xres_li_coefficients [kit_model_section $section]]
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
