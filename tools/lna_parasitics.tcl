# =============================================================================
# lna_parasitics.tcl       RF node C of the extracted LNA for the sizing
# =============================================================================
# Usage, from the repository root:
#   tclsh tools/lna_parasitics.tcl NETLIST SPIRALS OUTPUT
# NETLIST is the flat netlist that signoff extract writes for the cell lna,
# SPIRALS the benches' spiral list.
#
# Magic's "c" extraction leaves each rm5 body as a floating node with its
# own C, so a winding's C reaches other nets only in series through it.
# Those nodes are eliminated as a star of capacitors becomes a mesh
# (C_ij = C_i C_j / sum C). The joints between a winding's rm5 pieces count
# as the spiral's second net, where the benches leave them.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root primitives benches common.tcl]

namespace eval parasitics {
    # RF nodes, in the order the pairs are written
    variable nodes {rfin n_in g1 s1 x1 d2 rfout}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number with an optional scale suffix, or an error.
proc parasitics::number {text what} {
    variable suffixes
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        error "$what '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $suffixes {
            if {[string match "$name*" $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            error "$what '$text' has an unknown scale"
        }
    }
    return [expr {$mantissa * $scale}]
}

# Capacitance between pairs of RF nodes, from each RF node to every other
# net, and the junction areas and perimeters of M1 (gate g1) and M2 (gate
# vcas between x1 and d2) at each of their nodes, summed over the fingers.
proc parasitics::read {netlist spirals} {
    variable nodes
    set lines [benchkit::subckt_lines $netlist lna]
    set ports [benchkit::ports $netlist lna]
    set capacitors [dict create]
    set element_nets [dict create]
    set resistors {}
    set devices [dict create m1 [dict create fingers 0] m2 [dict create fingers 0]]
    foreach words $lines {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "c"} {
            if {[llength $words] != 4} {
                error "capacitor line '$words' has [llength $words] fields, expected 4"
            }
            lassign $words name a b text
            set value [number $text "capacitor $name"]
            if {$value < 0} {
                error "capacitor $name is negative ($text)"
            }
            add capacitors $a $b $value
            continue
        }
        if {$kind eq "r" && [llength $words] == 4 && [lindex $words 2] eq "0"
                && [number [lindex $words 3] "resistor [lindex $words 0]"] >= 1e12} {
            continue
        }
        if {$kind eq "r" && [lindex $words 3] eq "sky130_fd_pr__res_generic_m5"} {
            lappend resistors [lrange $words 1 2]
            continue
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend nets $word
        }
        foreach net [lrange $nets 0 end-1] {
            dict set element_nets $net 1
        }
        if {$kind eq "x" && [lindex $words 5] eq "sky130_fd_pr__nfet_01v8"} {
            device devices $words
        }
    }
    foreach port $ports {
        dict set element_nets $port 1
    }

    # winding joints onto the spiral's second net
    set merge [dict create]
    foreach record [read_spirals $spirals] {
        lassign $record name a b
        set joints [chain_joints $resistors $element_nets $a $b]
        if {$joints eq ""} {
            error "no res_generic_m5 chain from $a to $b for spiral $name in $netlist"
        }
        foreach joint [lrange $joints 1 end] {
            dict set merge $joint $b
        }
    }
    set capacitors [merged $capacitors $merge]

    # floating rm5 bodies
    foreach net [dict keys [neighbours $capacitors]] {
        if {![dict exists $element_nets $net] && ![dict exists $merge $net]} {
            set capacitors [eliminate $capacitors $net]
        }
    }

    set pairs [dict create]
    set ground [dict create]
    dict for {key value} $capacitors {
        lassign $key a b
        set in_a [expr {$a in $nodes}]
        set in_b [expr {$b in $nodes}]
        if {$in_a && $in_b} {
            dict set pairs [lsort -command [list parasitics::order] $key] $value
        } elseif {$in_a} {
            dict set ground $a [expr {[dict_value $ground $a] + $value}]
        } elseif {$in_b} {
            dict set ground $b [expr {[dict_value $ground $b] + $value}]
        }
    }
    foreach node $nodes {
        if {![dict exists $element_nets $node]} {
            error "net $node is not in $netlist"
        }
    }
    foreach which {m1 m2} {
        if {[dict get $devices $which fingers] == 0} {
            error "no [string toupper $which] finger in $netlist"
        }
    }
    return [dict create pairs $pairs ground $ground devices $devices]
}

# One M1 or M2 finger's junctions into the devices dict of the caller.
proc parasitics::device {name words} {
    upvar 1 $name devices
    lassign [lrange $words 1 4] drain gate source
    set which ""
    if {$gate eq "g1"} {
        set which m1
    } elseif {$gate eq "vcas" && [lsort [list $drain $source]] eq {d2 x1}} {
        set which m2
    }
    if {$which eq ""} {
        return
    }
    set settings [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
            error "[lindex $words 0] has a setting '$word' that is not KEY=VALUE"
        }
        dict set settings [string tolower $key] [number $text "[lindex $words 0] $key"]
    }
    foreach key {ad as pd ps} {
        if {![dict exists $settings $key]} {
            error "[lindex $words 0] has no $key"
        }
    }
    dict set devices $which fingers [expr {[dict get $devices $which fingers] + 1}]
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        foreach {what key} [list area $area perimeter $perimeter] {
            set old [dict_value [dict get $devices $which] "$what $net"]
            dict set devices $which "$what $net" [expr {$old + [dict get $settings $key]}]
        }
    }
}

# Spiral records of a bench list: name, first net, second net.
proc parasitics::read_spirals {path} {
    if {![file isfile $path]} {
        error "no spiral list $path"
    }
    set records {}
    foreach line [split [benchkit::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] ne "spiral" || [llength $words] < 5} {
            error "$path: '[string trim $line]' is not a spiral line"
        }
        lappend records [lrange $words 1 3]
    }
    if {![llength $records]} {
        error "$path names no spiral"
    }
    return $records
}

# The nets of a res_generic_m5 chain from a to b, a first and b last, with
# every net between touching nothing but two pieces; "" when there is none.
proc parasitics::chain_joints {resistors element_nets a b} {
    set path [list $a]
    set used {}
    set net $a
    while {$net ne $b} {
        set next ""
        foreach piece $resistors {
            if {$piece in $used} { continue }
            lassign $piece p q
            if {$p eq $net} { set next $q } elseif {$q eq $net} { set next $p } else { continue }
            lappend used $piece
            break
        }
        if {$next eq ""} {
            return ""
        }
        if {$next ne $b && [dict exists $element_nets $next]} {
            return ""
        }
        lappend path $next
        set net $next
        if {[llength $path] > [llength $resistors] + 1} {
            return ""
        }
    }
    return [lrange $path 0 end-1]
}

proc parasitics::add {name a b value} {
    upvar 1 $name capacitors
    if {$a eq $b} {
        return
    }
    set key [lsort [list $a $b]]
    dict set capacitors $key [expr {[dict_value $capacitors $key] + $value}]
}

proc parasitics::merged {capacitors merge} {
    set result [dict create]
    dict for {key value} $capacitors {
        lassign $key a b
        if {[dict exists $merge $a]} { set a [dict get $merge $a] }
        if {[dict exists $merge $b]} { set b [dict get $merge $b] }
        add result $a $b $value
    }
    return $result
}

proc parasitics::neighbours {capacitors} {
    set result [dict create]
    dict for {key value} $capacitors {
        lassign $key a b
        dict lappend result $a $b $value
        dict lappend result $b $a $value
    }
    return $result
}

proc parasitics::eliminate {capacitors net} {
    set star [dict get [neighbours $capacitors] $net]
    set total 0.0
    foreach {other value} $star {
        set total [expr {$total + $value}]
    }
    dict for {key value} $capacitors {
        if {$net in $key} {
            dict unset capacitors $key
        }
    }
    if {$total <= 0} {
        return $capacitors
    }
    set count [llength $star]
    for {set i 0} {$i < $count} {incr i 2} {
        for {set j [expr {$i + 2}]} {$j < $count} {incr j 2} {
            lassign [lrange $star $i $i+1] a ca
            lassign [lrange $star $j $j+1] b cb
            add capacitors $a $b [expr {$ca * $cb / $total}]
        }
    }
    return $capacitors
}

proc parasitics::dict_value {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0.0
}

proc parasitics::order {a b} {
    variable nodes
    return [expr {[lsearch -exact $nodes $a] - [lsearch -exact $nodes $b]}]
}

proc parasitics::write {data netlist output} {
    variable nodes
    set lines {}
    lappend lines "# parasitics.out: generated by tools/lna_parasitics.tcl from the netlist that"
    lappend lines "# signoff extract writes for lna (\"c\"); lna/sizing.tcl reads it. C in F,"
    lappend lines "# junction areas in um^2 and perimeters in um, each the mean over the fingers."
    lappend lines ""
    lappend lines "# junction DEVICE FINGERS NODE AREA PERIMETER"
    foreach {which drain source} {m1 x1 s1 m2 d2 x1} {
        set device [dict get $data devices $which]
        set fingers [dict get $device fingers]
        foreach net [list $drain $source] {
            lappend lines [format "junction %-3s %4d %-5s %8.4f %8.4f" $which $fingers $net \
                [expr {[dict_value $device "area $net"] / $fingers}] \
                [expr {[dict_value $device "perimeter $net"] / $fingers}]]
        }
    }
    lappend lines ""
    lappend lines "# cpair NODE NODE C, between two RF nodes"
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $nodes]} {incr j} {
            set key [list [lindex $nodes $i] [lindex $nodes $j]]
            if {[dict exists $data pairs $key]} {
                lappend lines [format "cpair %-5s %-5s %.4e" {*}$key [dict get $data pairs $key]]
            }
        }
    }
    lappend lines ""
    lappend lines "# cground NODE C, from an RF node to every other net"
    foreach node $nodes {
        lappend lines [format "cground %-5s %.4e" $node [dict_value [dict get $data ground] $node]]
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh tools/lna_parasitics.tcl NETLIST SPIRALS OUTPUT"
        exit 1
    }
    lassign $::argv netlist spirals output
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        parasitics::write [parasitics::read $netlist $spirals] $netlist $output
    } message]} {
        puts stderr "lna_parasitics.tcl: $message"
        exit 1
    }
    exit 0
}
