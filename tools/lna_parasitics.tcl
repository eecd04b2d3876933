# =============================================================================
# lna_parasitics.tcl       RF node C of the extracted LNA for the sizing
# =============================================================================
# Usage, from the repository root:
#   tclsh tools/lna_parasitics.tcl ?--pex? NETLIST SPIRALS OUTPUT
# NETLIST is the flat netlist that signoff extract writes for the cell lna,
# SPIRALS the benches' spiral list. With --pex, NETLIST is the own R and C
# netlist of tools/pex.tcl with its spiral list, and the file also holds
# the wire R of the RF paths.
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
# With pex, the wire network is first collapsed onto its nets.
proc parasitics::read {netlist spirals {pex 0}} {
    variable nodes
    set lines [benchkit::subckt_lines $netlist lna]
    set resistance {}
    set records [read_spirals $spirals]
    if {$pex} {
        lassign [collapse $lines] lines rename wires
        set resistance [wire_resistance [benchkit::subckt_lines $netlist lna] $rename $wires]
        set records [renamed_spirals $records $rename $spirals]
    }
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
    foreach record $records {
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
    return [dict create pairs $pairs ground $ground devices $devices resistance $resistance]
}

# -----------------------------------------------------------------------------
# Own R and C netlist
# -----------------------------------------------------------------------------
# The network's resistors (Rp) join nodes into nets. A net is named by its
# plain node (a label or port) where it has one, else by the common stem
# of its nodes (x1.t82 is on x1).

proc parasitics::stem {node} {
    return [lindex [split $node .#] 0]
}

proc parasitics::find {name node} {
    upvar 1 $name parent
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Returns the element lines with every node on its net, the node-to-net
# map and the network's resistors as {a b ohm}.
proc parasitics::collapse {lines} {
    set parent [dict create]
    set wires {}
    foreach words $lines {
        if {![string match -nocase rp* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "resistor line '$words' has [llength $words] fields, expected 4"
        }
        lassign $words name a b text
        set ohm [number $text "resistor $name"]
        if {$ohm < 0} {
            error "resistor $name is negative ($text)"
        }
        lappend wires [list $a $b $ohm]
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set ra [find parent $a]
        set rb [find parent $b]
        if {$ra ne $rb} {
            dict set parent $ra $rb
        }
    }
    if {![llength $wires]} {
        error "the netlist holds no wire resistor (Rp); it is not an own R and C netlist"
    }

    set members [dict create]
    foreach node [dict keys $parent] {
        dict lappend members [find parent $node] $node
    }
    set rename [dict create]
    dict for {root group} $members {
        set plain [lsort [lsearch -all -inline -regexp $group {^[^.#]+$}]]
        if {[llength $plain] > 1} {
            error "nodes [join $plain {, }] are joined by wires; two labels on one net"
        }
        set net [expr {[llength $plain] ? [lindex $plain 0] : [stem [lindex [lsort $group] 0]]}]
        foreach node $group {
            dict set rename $node $net
        }
    }

    set result {}
    foreach words $lines {
        if {[string match -nocase rp* [lindex $words 0]]} {
            continue
        }
        set out [list [lindex $words 0]]
        set settings 0
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                set settings 1
            }
            if {!$settings && [dict exists $rename $word]} {
                set word [dict get $rename $word]
            }
            lappend out $word
        }
        lappend result $out
    }
    return [list $result $rename $wires]
}

# Spiral records with their nodes on their nets.
proc parasitics::renamed_spirals {records rename path} {
    set result {}
    foreach record $records {
        lassign $record name a b
        foreach which {a b} {
            if {![dict exists $rename [set $which]]} {
                error "spiral $name: node [set $which] of $path is on no wire of the netlist"
            }
        }
        lappend result [list $name [dict get $rename $a] [dict get $rename $b]]
    }
    return $result
}

# R between two groups of nodes of one net: each group is joined into one
# node and every other node of the net is eliminated, star to mesh.
proc parasitics::group_resistance {wires rename net from to what} {
    foreach group {from to} {
        if {![llength [set $group]]} {
            error "$what: no node to measure from on net $net"
        }
    }
    set join [dict create]
    foreach node $from { dict set join $node FROM }
    foreach node $to {
        if {[dict exists $join $node]} {
            error "$what: node $node is at both ends"
        }
        dict set join $node TO
    }
    array set graph {}
    foreach wire $wires {
        lassign $wire a b ohm
        if {[dict get $rename $a] ne $net} {
            continue
        }
        if {[dict exists $join $a]} { set a [dict get $join $a] }
        if {[dict exists $join $b]} { set b [dict get $join $b] }
        if {$a eq $b} {
            continue
        }
        set g [expr {1.0 / max($ohm, 1e-6)}]
        foreach {p q} [list $a $b $b $a] {
            if {![info exists graph($p)]} { set graph($p) [dict create] }
            set old [expr {[dict exists $graph($p) $q] ? [dict get $graph($p) $q] : 0.0}]
            dict set graph($p) $q [expr {$old + $g}]
        }
    }
    foreach end {FROM TO} {
        if {![info exists graph($end)]} {
            error "$what: the nodes at one end touch no wire of net $net"
        }
    }

    # lowest degree first, so the mesh stays small
    while {[array size graph] > 2} {
        set best ""
        set degree 0
        foreach node [array names graph] {
            if {$node in {FROM TO}} { continue }
            set size [dict size $graph($node)]
            if {$best eq "" || $size < $degree} {
                set best $node
                set degree $size
            }
        }
        set neighbours $graph($best)
        unset graph($best)
        set total 0.0
        dict for {other g} $neighbours {
            dict unset graph($other) $best
            set total [expr {$total + $g}]
        }
        set others [dict keys $neighbours]
        for {set i 0} {$i < [llength $others]} {incr i} {
            set p [lindex $others $i]
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set q [lindex $others $j]
                set g [expr {[dict get $neighbours $p] * [dict get $neighbours $q] / $total}]
                set old [expr {[dict exists $graph($p) $q] ? [dict get $graph($p) $q] : 0.0}]
                dict set graph($p) $q [expr {$old + $g}]
                dict set graph($q) $p [expr {$old + $g}]
            }
        }
    }
    if {![dict exists $graph(FROM) TO]} {
        error "$what: the two ends are not joined on net $net"
    }
    return [expr {1.0 / [dict get $graph(FROM) TO]}]
}

# Wire R of the RF paths, from the device terminals and the spirals' label
# nodes (NAME.A and NAME.B at the winding's ends):
#   r_gate    g1's label to M1's gates         r_source  M1's sources to Ls
#   r_return  Ls to the vss port               r_input   Lg to Cin's plate
#   r_drain   M2's drains to Ld                r_x1      M1's drains to M2's sources
#   r_lead_g  Lg to g1's label                 r_lead_d  Ld to Cdec's vdd plate
proc parasitics::wire_resistance {lines rename wires} {
    set terminal [dict create]
    foreach words $lines {
        set name [lindex $words 0]
        if {[string match -nocase x* $name] && [string match *nfet_01v8 [lindex $words 5]]} {
            lassign [lrange $words 1 4] drain gate source
            set net_gate [net_of $rename $gate]
            set pair [lsort [list [net_of $rename $drain] [net_of $rename $source]]]
            if {$net_gate eq "g1" && $pair eq {s1 x1}} {
                set which m1
            } elseif {$net_gate eq "vcas" && $pair eq {d2 x1}} {
                set which m2
            } else {
                continue
            }
            dict lappend terminal "$which gate" $gate
            foreach node [list $drain $source] {
                dict lappend terminal "$which [net_of $rename $node]" $node
            }
        } elseif {[string match -nocase x* $name] && [string match *cap_mim_m3_1 [lindex $words 3]]} {
            foreach node [lrange $words 1 2] {
                dict lappend terminal "mim [net_of $rename $node]" $node
            }
        }
    }
    foreach key {{m1 gate} {m1 s1} {m1 x1} {m2 x1} {m2 d2} {mim n_in} {mim vdd}} {
        if {![dict exists $terminal $key]} {
            error "no terminal of [lindex $key 0] on [lindex $key 1] in the netlist"
        }
    }
    set result [dict create]
    foreach {name net from to} [list             r_gate   g1   g1                               [dict get $terminal {m1 gate}]             r_source s1   [dict get $terminal {m1 s1}]     ls.A             r_return vss  ls.B                             vss             r_input  n_in lg.B                             [dict get $terminal {mim n_in}]             r_drain  d2   [dict get $terminal {m2 d2}]     ld.B             r_x1     x1   [dict get $terminal {m1 x1}]     [dict get $terminal {m2 x1}] \
            r_lead_g g1   lg.A                             g1 \
            r_lead_d vdd  ld.A                             [dict get $terminal {mim vdd}]] {
        foreach end {from to} {
            foreach node [set $end] {
                if {[net_of $rename $node] ne $net} {
                    error "$name: node $node is not on net $net"
                }
            }
        }
        dict set result $name [group_resistance $wires $rename $net \
            [lsort -unique $from] [lsort -unique $to] $name]
    }
    return $result
}

proc parasitics::net_of {rename node} {
    if {[dict exists $rename $node]} {
        return [dict get $rename $node]
    }
    return $node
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
    if {[llength [dict get $data resistance]]} {
        lappend lines "# parasitics.out: generated by tools/lna_parasitics.tcl from the own R and C"
        lappend lines "# netlist of tools/pex.tcl ([file tail $netlist]); lna/sizing.tcl reads it. C in F,"
    } else {
        lappend lines "# parasitics.out: generated by tools/lna_parasitics.tcl from the netlist that"
        lappend lines "# signoff extract writes for lna (\"c\"); lna/sizing.tcl reads it. C in F,"
    }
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
    if {[llength [dict get $data resistance]]} {
        lappend lines ""
        lappend lines "# wire NAME R in ohm, of the RF paths in the wire network"
        dict for {name value} [dict get $data resistance] {
            lappend lines [format "wire %-8s %.4f" $name $value]
        }
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments $::argv
    set pex 0
    if {[lindex $arguments 0] eq "--pex"} {
        set pex 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh tools/lna_parasitics.tcl ?--pex? NETLIST SPIRALS OUTPUT"
        exit 1
    }
    lassign $arguments netlist spirals output
    if {[catch {
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        parasitics::write [parasitics::read $netlist $spirals $pex] $netlist $output
    } message]} {
        puts stderr "lna_parasitics.tcl: $message"
        exit 1
    }
    exit 0
}
