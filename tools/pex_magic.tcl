# =============================================================================
# pex_magic.tcl            Magic half of the own R and C extraction
# =============================================================================
# Run by tools/pex.tcl in Magic batch, with PEX_GDS, PEX_CELL and PEX_WORK
# set. Writes into PEX_WORK and ends with the line "pex_magic: done".

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

namespace eval pexmagic {}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Selects the whole of the loaded cell and sets the box to its bounds.
proc pexmagic::whole {} {
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
}

proc pexmagic::holds {layer} {
    whole
    select area $layer
    set types [lindex [what -list] 0]
    select clear
    return [expr {[lsearch -exact $types $layer] >= 0}]
}

proc pexmagic::read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Extracts the loaded cell alone into folder and returns its ext2spice text.
proc pexmagic::extract_alone {cell folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell -silent
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    cd $here
    return [read_lines [file join $folder $cell.spice]]
}

# -----------------------------------------------------------------------------
# Spiral cells
# -----------------------------------------------------------------------------

# The rm5 pieces of a spiral cell extracted alone: width and summed length.
proc pexmagic::measure {cell folder} {
    set device [crescent::tech::interconnect_model m5]
    set widths {}
    set length 0.0
    set pieces 0
    foreach line [extract_alone $cell $folder] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne $device} { continue }
        set w ""
        set l ""
        foreach word [lrange $words 4 end] {
            regexp {^w=(.+)$} $word -> w
            regexp {^l=(.+)$} $word -> l
        }
        if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
            error "spiral cell $cell: rm5 piece '[join $words]' has no positive w and l"
        }
        lappend widths $w
        set length [expr {$length + $l}]
        incr pieces
    }
    if {$pieces == 0} {
        error "spiral cell $cell: extracted alone it holds no $device piece"
    }
    if {[llength [lsort -unique -real $widths]] != 1} {
        error "spiral cell $cell: its rm5 pieces have unequal widths ([lsort -unique -real $widths])"
    }
    return [list [lindex $widths 0] $length $pieces]
}

# Erases the winding (rm5 and the plain met5 joints between its pieces) and
# puts the labels A and B where the winding met the lead and the via pad.
# The joints are found as the met5 that is on neither terminal's net once
# the rm5 is gone.
proc pexmagic::strip {cell parameters} {
    load $cell -silent
    whole
    erase rm5
    select area m5
    foreach port {A B} {
        box values 0 0 0 0
        findlabel $port
        select less net
    }
    delete
    whole
    erase labels

    set geometry [crescent::spiral_geometry $parameters]
    set width [dict get $parameters width]
    lassign [dict get $geometry lead_a] x1 y1 x2 y2
    crescent::net_label A m5 $x1 [expr {$y2 - $width}] $x2 $y2
    crescent::net_label B m5 {*}[dict get $geometry pad_b]
}

# The stripped cell extracted alone must hold no device and no net but A, B
# and the substrate, so that no joint or winding is left.
proc pexmagic::check_stripped {cell folder} {
    set nets {}
    foreach line [extract_alone $cell $folder] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] in {* .}} { continue }
        if {[string toupper [string index $first 0]] ne "C"} {
            error "spiral cell $cell: with its winding erased it still holds device '[join $words]'"
        }
        lappend nets {*}[lrange $words 1 2]
    }
    foreach net [lsort -unique $nets] {
        if {$net ni {A B VSUBS}} {
            error "spiral cell $cell: with its winding erased it still holds net $net besides A and B"
        }
    }
}

# Instance paths of spiral cells under cell, as flatten names their labels.
proc pexmagic::spiral_instances {cell spirals {prefix ""}} {
    load $cell -silent
    select top cell
    set found {}
    set others {}
    foreach instance [instance list children] {
        set child [instance list celldef $instance]
        set path [expr {$prefix eq "" ? $instance : "$prefix/$instance"}]
        if {$child in $spirals} {
            lappend found [list $path $child]
        } else {
            lappend others $child $path
        }
    }
    # load moves to the child, so the walk goes down after the list is read
    foreach {child path} $others {
        lappend found {*}[spiral_instances $child $spirals $path]
    }
    return $found
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# Magic's resistance extraction ends with a segmentation fault on a net that
# holds two ports, so such a layout is refused before it runs.
proc pexmagic::check_ports {ext} {
    set ports {}
    set owner [dict create]
    foreach line [read_lines $ext] {
        if {[regexp {^port "([^"]+)"} $line -> name]} {
            lappend ports $name
        } elseif {[regexp {^node "([^"]+)"} $line -> name]} {
            dict set owner $name $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> first second]} {
            set net $first
            if {[dict exists $owner $first]} { set net [dict get $owner $first] }
            dict set owner $second $net
        }
    }
    set nets [dict create]
    foreach port $ports {
        set net $port
        if {[dict exists $owner $port]} { set net [dict get $owner $port] }
        dict lappend nets $net $port
    }
    dict for {net names} $nets {
        if {[llength $names] > 1} {
            error "ports [join $names { and }] are shorted on one net"
        }
    }
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc pexmagic::run {} {
    package require crescent
    foreach name {PEX_GDS PEX_CELL PEX_WORK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds  $::env(PEX_GDS)
    set top  $::env(PEX_CELL)
    set work $::env(PEX_WORK)
    if {![file isfile $gds]} {
        error "no GDS file $gds"
    }
    file mkdir $work
    cd $work

    gds read $gds
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    if {$top ni $cells} {
        error "$gds has no cell $top"
    }
    set flat ${top}_pex
    if {$flat in $cells} {
        error "$gds already has a cell $flat"
    }

    # spiral cells: every cell that holds rm5
    set spirals {}
    foreach cell $cells {
        load $cell -silent
        if {[holds rm5]} {
            lappend spirals $cell
        }
    }
    if {$top in $spirals} {
        error "the top cell $top holds rm5 itself; only placed spiral cells are handled"
    }

    set report [open spirals.txt w]
    foreach cell $spirals {
        if {[catch {crescent::spiral_parse_name $cell} parameters]} {
            error "cell $cell holds rm5 but is no spiral of the library ($parameters)"
        }
        lassign [measure $cell [file join $work cells measured]] width length pieces
        puts $report [list cell $cell $width $length $pieces]
        strip $cell $parameters
        check_stripped $cell [file join $work cells stripped]
    }
    foreach entry [spiral_instances $top $spirals] {
        puts $report [list instance {*}$entry]
    }
    close $report

    # Labels of the other cells are erased, because each becomes a node
    # name of its net after flatten.
    foreach cell $cells {
        if {$cell eq $top || $cell in $spirals} { continue }
        load $cell -silent
        whole
        erase labels
    }

    load $top -silent
    select top cell
    flatten $flat
    load $flat -silent
    select top cell

    # one extraction, written without and with the resistance network
    file mkdir ext
    cd ext
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice extresist off
    ext2spice -o plain.spice
    check_ports $flat.ext

    ext2sim labels on
    ext2sim
    extresist all
    ext2spice extresist on
    ext2spice -o rc.spice
    foreach name [list plain.spice rc.spice $flat.ext $flat.res.ext] {
        if {![file isfile $name]} {
            error "Magic wrote no $name"
        }
    }
}

if {[catch {pexmagic::run} message]} {
    puts "pex_magic: error: $message"
    exit 1
}
puts "pex_magic: done"
exit 0
