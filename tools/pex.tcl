# =============================================================================
# pex.tcl                  own R and C extraction of a block with spirals
# =============================================================================
# Usage, from the repository root:
#   tclsh tools/pex.tcl --gds GDS --cell CELL --spirals SIZING --out NETLIST
#                       ?--schematic SPICE? ?--lump "NET ..."?
#
# Writes NETLIST and, beside it, the spiral list for the benches (NETLIST
# with the extension .spirals). Exits non-zero with a message on any fault.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models] [file join $root netlist]
package require crescent_pex

namespace eval pex {
    variable root $::root
}

proc pex::arguments {words} {
    set usage "usage: tclsh tools/pex.tcl --gds GDS --cell CELL --spirals SIZING --out NETLIST ?--schematic SPICE? ?--lump \"NET ...\"?"
    if {[llength $words] % 2} {
        error $usage
    }
    set options [dict create]
    foreach {key value} $words {
        if {$key ni {--gds --cell --spirals --out --schematic --lump}} {
            error "unknown option '$key'; $usage"
        }
        dict set options [string range $key 2 end] $value
    }
    foreach key {gds cell spirals out} {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            error "--$key is missing; $usage"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options cell]]} {
        error "cell name '[dict get $options cell]' is not a plain word"
    }
    if {[file extension [dict get $options out]] ne ".spice"} {
        error "--out [dict get $options out] must end in .spice"
    }
    return $options
}

# Runs tools/pex_magic.tcl in Magic batch into the work folder.
proc pex::magic {gds cell work} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(PEX_GDS)  [file normalize $gds]
    set ::env(PEX_CELL) $cell
    set ::env(PEX_WORK) [file normalize $work]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc [file join $root tools pex_magic.tcl] < /dev/null 2>@1
    } output options]
    foreach name {PEX_GDS PEX_CELL PEX_WORK} {
        unset ::env($name)
    }
    regsub {\n?child (process exited abnormally|killed: .*)$} $output "" output
    set lines [split [string trim $output] \n]
    set log [open [file join $work magic.log] w]
    puts $log $output
    close $log
    foreach line $lines {
        if {[regexp {^pex_magic: error: (.*)$} $line -> message]} {
            error $message
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDKILLED"} {
            error "Magic ended on [lindex $code 2] ([file join $work magic.log])"
        }
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] > 128} {
            error "Magic ended on signal [expr {[lindex $code 2] - 128}] ([file join $work magic.log])"
        }
        error "Magic failed with status [lindex $code end] ([file join $work magic.log])"
    }
    if {[lindex $lines end] ne "pex_magic: done"} {
        error "Magic stopped before the end of tools/pex_magic.tcl ([file join $work magic.log])"
    }
}

# What the merge reads from a work folder of tools/pex_magic.tcl.
proc pex::inputs {work cell spirals schematic {lump {}}} {
    set ext [file join $work ext]
    set inputs [dict create \
        cell_name       $cell \
        ext_path        [file join $ext ${cell}_pex.ext] \
        res_path        [file join $ext ${cell}_pex.res.ext] \
        plain_path      [file join $ext plain.spice] \
        rc_path         [file join $ext rc.spice] \
        spirals_path    [file join $work spirals.txt] \
        spirals_source  $spirals \
        expected        [crescent::pex_read_spirals [crescent::pex_read_file $spirals "spiral list"] $spirals] \
        lump            [regexp -all -inline {\S+} $lump] \
    ]
    if {$schematic ne ""} {
        dict set inputs schematic_ports [crescent::pex_schematic_ports \
            [crescent::pex_read_file $schematic "schematic"] $cell $schematic]
    }
    return $inputs
}

proc pex::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc pex::main {words} {
    set options [arguments $words]
    dict with options {}
    foreach {key path} [list gds $gds spirals $spirals] {
        if {![file isfile $path] || ![file readable $path]} {
            error "--$key $path is not a readable file"
        }
    }
    set started [clock milliseconds]
    set work [file rootname $out].work
    file delete -force $work
    file mkdir $work
    magic $gds $cell $work
    set extracted [clock milliseconds]

    if {![info exists schematic]} {
        set schematic ""
    }
    if {![info exists lump]} {
        set lump ""
    }
    set inputs [inputs $work $cell $spirals $schematic $lump]
    set result [crescent::pex_merge $inputs]
    set netlist [dict get $result netlist]

    # every net's C against the plain extraction, the spirals' model C aside
    set check [crescent::pex_capacitance_check \
        [crescent::pex_read_file [dict get $inputs plain_path] "plain netlist"] \
        $netlist $crescent::pex_spiral_prefix]
    if {![dict get $check pass]} {
        lassign [dict get $check worst] net error
        error [format "net %s holds %.2f %% of the plain extraction's C, beyond %.0f %%" \
            $net [expr {100 * (1 + $error)}] [expr {100 * [dict get $check tolerance]}]]
    }

    set header [list \
        "* [file tail $out]: generated by tools/pex.tcl from $gds, cell $cell" \
        "* R from Magic's extresist, C from its plain extraction, spirals from the model" \
    ]
    if {[llength [dict get $inputs lump]]} {
        lappend header "* lumped, without R: [join [dict get $inputs lump]]"
    }
    write $out "[join $header \n]\n$netlist"
    set list_path [file rootname $out].spirals
    set lines [list \
        "# [file tail $list_path]: generated by tools/pex.tcl with [file tail $out], for the benches." \
        "# spiral NAME NODE_A NODE_B INDUCTANCE_H r=OHM, r the joints' R at 27 degC, which the netlist does not hold" \
    ]
    write $list_path "[join [concat $lines [dict get $result spirals]] \n]\n"

    set finished [clock milliseconds]
    puts [format "pex: %s: %d nets, %d with R (%d nodes reduced to %d), %d R, %d C, %d devices (%d gates distributed), %d spirals" \
        $out [dict get $result nets] [dict get $result networks] [dict get $result nodes_before] \
        [dict get $result nodes] [dict get $result resistors] [dict get $result capacitors] \
        [dict get $result devices] [dict get $result gates] [llength [dict get $result spirals]]]
    puts [format "pex: Magic %.1f s, merge %.1f s; worst net C %s at %+.4f %%" \
        [expr {($extracted - $started) / 1000.0}] [expr {($finished - $extracted) / 1000.0}] \
        [lindex [dict get $check worst] 0] [expr {100 * [lindex [dict get $check worst] 1]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pex::main $::argv} message]} {
        puts stderr "pex: $message"
        exit 1
    }
    exit 0
}
