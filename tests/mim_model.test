# =============================================================================
# mim_model.test           MiM array capacitance model
# =============================================================================

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent_models

set cases [file join $root tests cases]

proc use_library {name} {
    set crescent::kit_model_library [file join $::cases $name]
}

proc use_kit {} {
    set crescent::kit_model_library ""
}

# -----------------------------------------------------------------------------
# Capacitance model
# -----------------------------------------------------------------------------
# The kit's tt section of combined/sky130.lib.spice includes
# continuous/parameters_cap_nom.spice, which holds
#   sw_cap_mim_ca = 2e-15 F/um^2 and sw_cap_mim_dw = 1.5e-07 m,
# and continuous/models_capacitors.spice gives each unit
#   C = sw_cap_mim_ca (w + 1e6 sw_cap_mim_dw) (l + 1e6 sw_cap_mim_dw).
# For 2 rows by 4 columns of 5 um by 20 um units:
#   8 x 2e-15 x (5 + 0.15) x (20 + 0.15) = 8 x 2e-15 x 103.7725
#   = 1.66036e-12 F.

test mim-model-1 {kit coefficients} -setup use_kit -body {
    set coefficients [crescent::mim_coefficients cap_mim_m3_1]
    list [dict get $coefficients area_name] [dict get $coefficients dw_name] \
        [format %.3e [dict get $coefficients area]] [format %.4f [dict get $coefficients dw]]
} -result {sw_cap_mim_ca sw_cap_mim_dw 2.000e-15 0.1500}

test mim-model-2 {array capacitance against the kit coefficients} -setup use_kit -body {
    set computed [crescent::mim_array_capacitance {rows 2 columns 4 w 5 l 20}]
    expr {abs($computed / 1.66036e-12 - 1.0) < 1e-6}
} -result 1

# A library with other coefficients, ca = 1.5e-15 + 1 x 1e-16 = 1.6e-15 F/um^2
# and dw = 0.2 um, gives 2 x 1.6e-15 x 10.2 x 5.2 = 1.69728e-13 F for one row
# of two 10 um by 5 um units. Its ss section includes a missing file, which
# must not be read.

test mim-model-3 {coefficients come from the library that is named} -setup {
    use_library mim_model_good.lib.spice
} -body {
    set computed [crescent::mim_array_capacitance {rows 1 columns 2 w 10 l 5}]
    expr {abs($computed / 1.69728e-13 - 1.0) < 1e-6}
} -cleanup use_kit -result 1

test mim-model-4 {a missing model file fails} -setup {
    use_library mim_model_no_such_file.lib.spice
} -body {
    crescent::mim_array_capacitance {}
} -cleanup use_kit -returnCodes error -match glob -result {*cannot read the kit model file*}

test mim-model-5 {a garbled coefficient fails} -setup {
    use_library mim_model_garbled.lib.spice
} -body {
    crescent::mim_array_capacitance {}
} -cleanup use_kit -returnCodes error -match glob -result {*sw_cap_mim_ca*cannot be evaluated*}

test mim-model-6 {a missing coefficient fails} -setup {
    use_library mim_model_no_dw.lib.spice
} -body {
    crescent::mim_array_capacitance {}
} -cleanup use_kit -returnCodes error -match glob -result {*sw_cap_mim_dw is not defined*}

test mim-model-7 {a subcircuit of another form fails} -setup {
    use_library mim_model_form.lib.spice
} -body {
    crescent::mim_array_capacitance {}
} -cleanup use_kit -returnCodes error -match glob -result {*does not have the expected form*}

test mim-model-8 {a library without the tt section fails} -setup {
    use_library mim_model_no_section.lib.spice
} -body {
    crescent::mim_array_capacitance {}
} -cleanup use_kit -returnCodes error -match glob -result {*no section '.lib tt'*}

cleanupTests
