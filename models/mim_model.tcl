# =============================================================================
# mim_model.tcl            capacitance model of the MiM array
# =============================================================================
# Nominal C of the array from the kit's own subcircuit, which gives each unit
# ca (w + dw) (l + dw) with ca in F/um^2 and dw in m. Every unit counts its
# own perimeter, as the kit model does for each extracted device, so the
# array's outer edge gets no separate term.

proc crescent::mim_array_capacitance {parameters {section tt}} {
    set parameters [mim_array_check $parameters]
    set coefficients [mim_coefficients [dict get $parameters device] $section]
    set area [dict get $coefficients area]
    set dw   [dict get $coefficients dw]

    set units [expr {[dict get $parameters rows] * [dict get $parameters columns]}]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    return [expr {$units * $area * ($w + $dw) * ($l + $dw)}]
}

# Returns area (F/um^2), dw (um) and the kit parameter names behind them.
proc crescent::mim_coefficients {device {section tt}} {
    set model [dict get [tech::capacitor $device] model]
    set library [kit_model_section $section]
    lassign [kit_model_subckt $library $model] body path
    set body [string tolower [regsub -all {\s+} $body ""]]

    # The form must be the known one, so the coefficients mean what they say.
    if {![regexp {wc=\{w\+(\w+)\*1e6\}} $body -> dw_name]
        || ![regexp {lc=\{l\+(\w+)\*1e6\}} $body -> dw_other]
        || $dw_name ne $dw_other
        || ![regexp {carea=\{(\w+)\*wc\*lc[*\}]} $body -> area_name]
        || ![regexp {c=\{carea\}} $body]} {
        error "crescent: subcircuit $model in $path does not have the expected form C = ca (w + dw) (l + dw)"
    }

    set area [kit_model_parameter $library $area_name]
    set dw   [expr {[kit_model_parameter $library $dw_name] * 1e6}]
    if {!($area > 0) || $area > 1e-12} {
        error "crescent: $area_name = $area F/um^2 is not a plausible MiM area coefficient"
    }
    if {$dw < 0 || $dw > 1.0} {
        error "crescent: $dw_name = $dw um is not a plausible MiM size offset"
    }
    return [dict create area $area dw $dw area_name $area_name dw_name $dw_name]
}
