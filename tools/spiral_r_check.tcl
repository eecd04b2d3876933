# =============================================================================
# spiral_r_check.tcl       extracted rm5 resistance against the model
# =============================================================================
# Usage, from the repository root after make build:
#   tclsh tools/spiral_r_check.tcl CELL ...
#
# Magic extracts only the rm5 pieces of a spiral, so the spiral_r row cannot
# hold the whole winding. This check holds the extracted pieces to the pi
# model's R of the same pieces, within the spiral_r row's limits.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root primitives benches spiral.tcl]
source [file join $root tools limits.tcl]

namespace eval spiralcheck {
    variable config signoff/primitives.toml
    variable limits signoff/primitives.limits.toml
    variable temp   27
}

# Extracted netlists of the cells, by signoff's own extraction.
proc spiralcheck::extract {cells} {
    variable config
    set paths {}
    foreach cell $cells {
        set path [file join build extracted $cell.spice]
        file delete $path
        if {[catch {exec signoff extract $config $cell 2>@1} output]} {
            error "signoff extract $cell failed: $output"
        }
        if {![file isfile $path]} {
            error "signoff extract wrote no $path"
        }
        lappend paths $path
    }
    return $paths
}

# Percent errors of the extracted rm5 resistance of each cell.
proc spiralcheck::errors {cells paths directory} {
    variable temp
    set directory [file normalize $directory]
    file mkdir $directory
    set netlist [file join $directory cells.spice]
    set channel [open $netlist w]
    foreach path $paths {
        puts $channel [benchkit::read_text $path]
    }
    close $channel

    set header [file join $directory header.spice]
    set library [file join [benchkit::input PDK_ROOT] {*}$crescent::tech::model_library]
    set channel [open $header w]
    puts $channel ".lib \"$library\" tt"
    puts $channel ".temp $temp"
    close $channel

    set deck [file join $directory spiral.sp]
    set log  [file join $directory spiral.log]
    file delete $log
    spiralbench::write_deck $deck $header $netlist $cells
    benchkit::ngspice $directory $deck $log

    set result {}
    set index 0
    foreach cell $cells {
        set r_sim [spiralbench::resistance $log $index]
        set model [crescent::spiral_model [crescent::spiral_parse_name $cell] $temp]
        set r_rm5 [dict get $model r_rm5]
        lappend result [expr {100.0 * ($r_sim - $r_rm5) / $r_rm5}]
        incr index
    }
    return $result
}

proc spiralcheck::main {cells} {
    variable limits
    if {[llength $cells] == 0} {
        error "usage: tclsh tools/spiral_r_check.tcl CELL ..."
    }
    set bounds [limits::row $limits spiral_r]
    set paths [extract $cells]
    set errors [errors $cells $paths [file join build spiral_check]]
    foreach cell $cells error $errors {
        puts [format "%-36s rm5 R error %8.3f %%" $cell $error]
    }
    set verdict [limits::judge $errors $bounds]
    set worst [dict get $verdict worst]
    if {![dict get $verdict pass]} {
        error [format "rm5 R error %.3f %% is outside %s" $worst $bounds]
    }
    puts [format "spiral_r_check: worst %.3f %% within %s" $worst $bounds]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {spiralcheck::main $::argv} message]} {
        puts stderr "spiral_r_check: $message"
        exit 1
    }
    exit 0
}
