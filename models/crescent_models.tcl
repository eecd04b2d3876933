# =============================================================================
# crescent_models.tcl      crescent_models package: kit-model reader and models
# =============================================================================

package require crescent

namespace eval crescent {
    variable models_dir [file dirname [file normalize [info script]]]
}

source [file join $crescent::models_dir kit_models.tcl]
source [file join $crescent::models_dir mim_model.tcl]
source [file join $crescent::models_dir xres_model.tcl]
source [file join $crescent::models_dir spiral_model.tcl]

package provide crescent_models 0.1
