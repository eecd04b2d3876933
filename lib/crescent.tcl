# =============================================================================
# crescent.tcl             crescent package core and drawing helpers
# =============================================================================

namespace eval crescent {
    variable version 0.1
    variable libdir  [file dirname [file normalize [info script]]]
    variable outdir  build/mag
}

source [file join $crescent::libdir tech_sky130.tcl]

# -----------------------------------------------------------------------------
# Parameter handling
# -----------------------------------------------------------------------------

proc crescent::params {primitive overrides} {
    return [merge_settings $primitive parameter [${primitive}_defaults] $overrides]
}

# Defaults with the overrides of a caller, each of which must name a key
# that the defaults hold.
proc crescent::merge_settings {owner kind defaults overrides} {
    if {[llength $overrides] % 2} {
        error "crescent: $owner ${kind}s must be name value pairs"
    }
    dict for {key value} $overrides {
        if {![dict exists $defaults $key]} {
            error "crescent: $owner has no $kind '$key'"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# Numbers must be plain decimals and counts plain digits, because Tcl's
# string is double also takes NaN, Inf, blanks, hex and octal (010 is 8 in
# expr).
proc crescent::require_number {primitive key value} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "crescent: $primitive parameter $key = '$value' is not a number (plain decimal only)"
    }
    if {!(abs(double($value)) <= 1.7976931348623157e308)} {
        error "crescent: $primitive parameter $key = '$value' is not a finite number"
    }
}

proc crescent::require_integer {primitive key value} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "crescent: $primitive parameter $key = '$value' is not an integer (plain decimal digits only)"
    }
}

proc crescent::require_at_least {primitive key value minimum} {
    require_number $primitive $key $value
    if {$value < $minimum - 1e-9} {
        error "crescent: $primitive parameter $key = $value is under its minimum $minimum"
    }
}

proc crescent::require_at_most {primitive key value maximum} {
    require_number $primitive $key $value
    if {$value > $maximum + 1e-9} {
        error "crescent: $primitive parameter $key = $value is over its maximum $maximum"
    }
}

# The step defaults to the grid; a size whose half is drawn needs twice it.
proc crescent::require_on_grid {primitive key value {step ""}} {
    require_number $primitive $key $value
    if {$step eq ""} {
        set step $tech::grid
    }
    set steps [expr {double($value) / $step}]
    if {abs($steps) > 1e12} {
        error "crescent: $primitive parameter $key = $value is too large to place on the $step um grid"
    }
    if {abs($steps - round($steps)) > 1e-6} {
        error "crescent: $primitive parameter $key = $value is off the $step um grid"
    }
}

# One entry of a table of the tech, such as a device, named by a parameter.
proc crescent::require_known {primitive key value table what} {
    set entries [set tech::$table]
    if {![dict exists $entries $value]} {
        error "crescent: $primitive parameter $key = '$value' is an unknown $what in the $tech::name tech (known: [dict keys $entries])"
    }
    return [dict get $entries $value]
}

proc crescent::require_flag {primitive key value} {
    if {$value ni {0 1}} {
        error "crescent: $primitive parameter $key = '$value' must be 0 or 1"
    }
}

# Cell names carry sizes with p for the decimal point (0.15 -> 0p15).
proc crescent::size_tag {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return [string map {. p - m} $text]
}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

proc crescent::snap {value} {
    set steps [expr {round($value * 1000.0 / $tech::grid_nm)}]
    return [expr {$steps * $tech::grid_nm / 1000.0}]
}

proc crescent::snap_up {value} {
    set steps [expr {entier(ceil($value * 1000.0 / $tech::grid_nm - 1e-6))}]
    return [expr {$steps * $tech::grid_nm / 1000.0}]
}

proc crescent::internal {value} {
    return [expr {round($value / [cif scale out])}]
}

# -----------------------------------------------------------------------------
# Drawing (Magic only)
# -----------------------------------------------------------------------------

# Magic reads box values in the current units, which the kit's rc file sets
# to lambda; they are set to internal units here before every box.
proc crescent::box_um {x1 y1 x2 y2} {
    units internal
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc crescent::rect {role x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "crescent: empty $role rectangle ($x1 $y1 $x2 $y2)"
    }
    box_um $x1 $y1 $x2 $y2
    paint [tech::layer $role]
}

# A port label on metal; ports are numbered in the order they are made.
proc crescent::pin {name role x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c [tech::layer $role]
    port make
}

proc crescent::net_label {name role x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c [tech::layer $role]
}

# Starts an empty cell, or returns 0 when the cell is already drawn in this
# session, so that a repeated parameter set is placed and not drawn again.
proc crescent::begin_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        load $name -silent
        return 0
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    return 1
}

proc crescent::end_cell {name} {
    load $name -silent
    file mkdir $crescent::outdir
    cellname filepath $name [file normalize $crescent::outdir]
    save
    return $name
}

# Places a drawn cell with its origin at (x, y) and returns the placed
# bounding box in um.
proc crescent::place {cell x y {instance ""}} {
    box_um $x $y $x $y
    getcell $cell child 0 0
    if {$instance ne ""} {
        identify $instance
    }
    return [box_bounds]
}

# Bounding box of a drawn cell in um.
proc crescent::bounds {cell} {
    set current [cellname list self]
    load $cell -silent
    select top cell
    set result [box_bounds]
    select clear
    load $current -silent
    return $result
}

proc crescent::box_bounds {} {
    units internal
    set scale [cif scale out]
    set result {}
    foreach coordinate [box values] {
        lappend result [snap [expr {$coordinate * $scale}]]
    }
    return $result
}

source [file join $crescent::libdir mos.tcl]
source [file join $crescent::libdir guard_ring.tcl]
source [file join $crescent::libdir mim_array.tcl]
source [file join $crescent::libdir spiral.tcl]
source [file join $crescent::libdir diff_pair.tcl]
source [file join $crescent::libdir pnp_array.tcl]
source [file join $crescent::libdir xres_serpentine.tcl]
source [file join $crescent::libdir cascode_mirror.tcl]
source [file join $crescent::libdir route.tcl]

package provide crescent $crescent::version
