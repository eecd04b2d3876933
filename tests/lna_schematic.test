# =============================================================================
# lna_schematic.test       LNA schematic parameters against the sizing
# =============================================================================

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root primitives benches common.tcl]

# .param lines of the schematic, and the lines of sizing.out by their tags
proc schematic_params {path} {
    set values {}
    foreach line [split [benchkit::read_text $path] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc sizing_lines {path} {
    set values {}
    foreach line [split [benchkit::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            spiral_r { dict set values spiral [lindex $words 1] [dict create w [lindex $words 3] l [lindex $words 5]] }
            mim      { dict set values mim [lindex $words 1] [lrange $words 2 5] }
            default {
                if {[lindex $words 1] eq "="} { dict set values [lindex $words 0] [lindex $words 2] }
            }
        }
    }
    return $values
}

set schematic [schematic_params [file join $root lna lna.spice]]
set sizing    [sizing_lines [file join $root lna sizing.out]]

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($a))}
}

# -----------------------------------------------------------------------------
# Input device
# -----------------------------------------------------------------------------

test lna-schematic-1 {M1 and M2 finger, length and count} {
    list [same [dict get $schematic m1_finger] [dict get $sizing m1_finger_um]] \
        [same [dict get $schematic m1_length] [dict get $sizing m1_length_um]] \
        [same [dict get $schematic m1_fingers] [dict get $sizing m1_fingers]]
} {1 1 1}

# -----------------------------------------------------------------------------
# Spirals at their width and rm5 length
# -----------------------------------------------------------------------------

foreach name {lg ls ld} {
    test lna-schematic-spiral-$name "spiral $name width and rm5 length" {
        set drawn [dict get $sizing spiral $name]
        list [same [dict get $schematic ${name}_width] [dict get $drawn w]] \
            [same [dict get $schematic ${name}_length] [dict get $drawn l]]
    } {1 1}
}

# -----------------------------------------------------------------------------
# MiM capacitors
# -----------------------------------------------------------------------------

test lna-schematic-cin {Cin units and their count} {
    lassign [dict get $sizing mim cin] rows columns w l
    list [same [dict get $schematic cin_unit] $w] [same [dict get $schematic cin_unit] $l] \
        [same [dict get $schematic cin_units] [expr {$rows * $columns}]]
} {1 1 1}

foreach name {cadd cout} {
    test lna-schematic-$name "$name is one unit of the sized side" {
        lassign [dict get $sizing mim $name] rows columns w l
        list [expr {$rows * $columns}] [same [dict get $schematic ${name}_unit] $w] \
            [same [dict get $schematic ${name}_unit] $l]
    } {1 1 1}
}

# -----------------------------------------------------------------------------
# Output stabiliser
# -----------------------------------------------------------------------------

test lna-schematic-rstab {stabiliser length and kit width} {
    set text [benchkit::read_text [file join $root lna lna.spice]]
    set width [string map {. p} [format %.2f [dict get $sizing rstab_width]]]
    list [same [dict get $schematic rstab_length] [dict get $sizing rstab_length]] \
        [regexp -line "^xrstab\\s+rfout\\s+vss\\s+vss\\s+sky130_fd_pr__res_xhigh_po_$width\\s" $text]
} {1 1}

# -----------------------------------------------------------------------------
# Parameters that the netlist uses
# -----------------------------------------------------------------------------

test lna-schematic-used {every parameter is used in the netlist} {
    set text [benchkit::read_text [file join $root lna lna.spice]]
    set unused {}
    dict for {key value} $schematic {
        if {![string match "*\{$key\}*" $text]} { lappend unused $key }
    }
    set unused
} {}

cleanupTests
