# =============================================================================
# pex.tcl                  own R and C netlist from Magic's extraction
# =============================================================================

package require crescent
package require crescent_models
package require crescent_netlist

namespace eval crescent {
    # Coupling C counted twice or lost shows as a net's total C off the
    # plain extraction; 1 % is the limit that the tests hold.
    variable pex_tolerance 0.01

    # Network reduction: an inner node is eliminated when its time constant
    # is under pex_tau_max and it has at most pex_degree_max neighbours.
    # At 0.1 ps, omega tau is 0.0015 at 2.44 GHz.
    variable pex_tau_max    1e-13
    variable pex_degree_max 16

    # A zero resistor from extresist is written as this, in ohm.
    variable pex_r_min 1e-6

    variable pex_spiral_prefix Cspiral_
}

# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

proc crescent::pex_read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "crescent: $what $path is not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A number of a SPICE value field, or an error that names the line.
proc crescent::pex_value {text where} {
    # plain numbers and fF, the forms of ext2spice, before the general reader
    if {[pex_decimal $text]} {
        set value [scan $text %g]
    } elseif {[string index $text end] eq "f" && [pex_decimal [string range $text 0 end-1]]} {
        set value [expr {[scan [string range $text 0 end-1] %g] * 1e-15}]
    } else {
        set value [spice_number $text]
    }
    if {$value eq "" || !($value == $value) || abs($value) > 1e300} {
        error "crescent: $where has '$text', which is not a number"
    }
    return $value
}

# A plain decimal, which Tcl's string is double would widen to hex, NaN
# and Inf (and expr would read 010 as octal, so values go through scan).
proc crescent::pex_decimal {text} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

# The elements of the first subcircuit of an ext2spice netlist. A parasitic
# is an R or C with two nodes and a plain value; every other element is a
# device, whose nodes are the words before its last word without '='.
proc crescent::pex_read_spice {text where} {
    set subckt ""
    set ports {}
    set ended 0
    set elements {}
    foreach {line words} [pex_spice_lines $text $where] {
        set first [string tolower [lindex $words 0]]
        switch -- $first {
            .subckt {
                if {$subckt ne ""} {
                    error "crescent: $where holds a second .subckt at line $line"
                }
                set subckt [lindex $words 1]
                set ports [lrange $words 2 end]
                if {$subckt eq ""} {
                    error "crescent: $where has a .subckt without a name at line $line"
                }
                continue
            }
            .ends {
                if {$subckt eq ""} {
                    error "crescent: $where has .ends at line $line before any .subckt"
                }
                set ended 1
                continue
            }
        }
        if {[string index $first 0] eq "."} {
            error "crescent: $where has an unexpected control line '[join $words]' at line $line"
        }
        if {$subckt eq "" || $ended} {
            error "crescent: $where has element [lindex $words 0] at line $line outside its .subckt"
        }
        set last [expr {[lsearch -glob $words *=*] - 1}]
        if {$last < 0} {
            set last [expr {[llength $words] - 1}]
        }
        if {$last < 2 || [llength [lsearch -all -not -glob [lrange $words $last+1 end] *=*]]} {
            error "crescent: $where line $line is not an element: [join $words]"
        }
        set name   [lindex $words 0]
        set nodes  [lrange $words 1 $last-1]
        set model  [lindex $words $last]
        set params [lrange $words $last+1 end]
        set letter [string toupper [string index $name 0]]
        # an R or C device of the kit always has its sizes
        if {$letter in {R C} && [llength $nodes] == 2 && ![llength $params]} {
            lappend elements [dict create kind $letter name $name nodes $nodes \
                value [pex_value $model "$where line $line"] line $line]
        } else {
            if {$letter ni {X R C D M Q}} {
                error "crescent: $where line $line holds a device of kind $letter, which is not handled: [join $words]"
            }
            lappend elements [dict create kind device name $name nodes $nodes \
                model $model params $params line $line]
        }
    }
    if {$subckt eq ""} {
        error "crescent: $where holds no .subckt"
    }
    if {!$ended} {
        error "crescent: $where ends before the .ends of $subckt (cut short)"
    }
    return [dict create name $subckt ports $ports elements $elements]
}

# Logical lines of a netlist as pairs of line number and words: comment
# lines dropped, '+' lines joined, 'w = 4' closed up, nothing read after
# .end. ext2spice marks a node with '**FLOATING' (or '$ **FLOATING') after
# the element, which is dropped with the rest of the line as a comment.
proc crescent::pex_spice_lines {text where} {
    set result {}
    set number 0
    set current ""
    foreach physical [split [string map {\r "" \t " "} $text] \n] {
        incr number
        set code $physical
        if {[regexp {[;$/*]} $code]} {
            set code [regsub {(;|\s\$|\s//|\s\*\*).*$} $code ""]
        }
        set code [string trim $code]
        if {$code eq "" || [string index $code 0] eq "*"} { continue }
        if {[string index $code 0] eq "+"} {
            if {$current eq ""} {
                error "crescent: $where line $number continues no line"
            }
            append words " [string range $code 1 end]"
            continue
        }
        if {$current ne ""} {
            lappend result $current [pex_split $words]
        }
        if {[string equal -nocase [lindex [split $code] 0] .end]} {
            set current ""
            break
        }
        set current $number
        set words $code
    }
    if {$current ne ""} {
        lappend result $current [pex_split $words]
    }
    return $result
}

# Words of a line, 'w = 4' closed up. A line without quotes, braces or
# backslashes splits as a Tcl list, which is much faster.
proc crescent::pex_split {line} {
    if {[string first = $line] >= 0} {
        set line [regsub -all {\s*=\s*} $line =]
    }
    if {![regexp {[\{\}"\\\[\]]} $line]} {
        return [list {*}$line]
    }
    return [regexp -all -inline {\S+} $line]
}

# Ports, nets and label aliases of a flat .ext file, with each net's
# position.
proc crescent::pex_read_ext {text where} {
    set ports {}
    set nets [dict create]
    set owner [dict create]
    set substrate ""
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        set keyword [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $keyword {
            port {
                if {![regexp {^port "([^"]+)" \d+ } $line -> name]} {
                    error "crescent: $where line $number is a garbled port: $line"
                }
                lappend ports $name
            }
            node - substrate {
                if {![regexp {^\S+ "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) } $line -> name x y]} {
                    error "crescent: $where line $number is a garbled $keyword: $line"
                }
                dict set nets $name [list $x $y]
                dict set owner $name $name
                if {$keyword eq "substrate"} {
                    set substrate $name
                }
            }
            equiv {
                if {![regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> first second]} {
                    error "crescent: $where line $number is a garbled equiv: $line"
                }
                if {![dict exists $owner $first]} {
                    error "crescent: $where line $number names $first before its node"
                }
                dict set owner $second [dict get $owner $first]
            }
        }
    }
    if {![dict size $nets]} {
        error "crescent: $where holds no node"
    }
    if {$substrate eq ""} {
        error "crescent: $where has no substrate line (cut short)"
    }
    foreach port $ports {
        if {![dict exists $owner $port]} {
            error "crescent: $where has port $port on no node"
        }
    }
    return [dict create ports $ports nets $nets owner $owner substrate $substrate]
}

# Nodes, resistors and killed nets of a .res.ext file.
proc crescent::pex_read_res {text where} {
    set rnodes [dict create]
    set resistors {}
    set devices 0
    set number 0
    # Words are split on single blanks, which is faster than a regular
    # expression on files of 10^5 lines; every field is still checked.
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set words [split $line " "]
        switch -- [lindex $words 0] {
            scale - killnode {}
            device { incr devices }
            rnode {
                lassign $words - name - capacitance x y type
                if {[llength $words] != 7 || ![pex_quoted $name] || ![pex_decimal $capacitance]
                        || ![regexp {^-?[0-9]+$} $x] || ![regexp {^-?[0-9]+$} $y]} {
                    error "crescent: $where line $number is a garbled rnode: $line"
                }
                set name [string range $name 1 end-1]
                set x [scan $x %d]
                set y [scan $y %d]

                # extresist may write one node several times, each with a
                # part of its C; at another place it would be garbled
                set capacitance [expr {[scan $capacitance %g] * 1e-18}]
                if {[dict exists $rnodes $name]} {
                    lassign [dict get $rnodes $name] before x0 y0
                    if {$x0 != $x || $y0 != $y} {
                        error "crescent: $where line $number declares node $name again at another place"
                    }
                    set capacitance [expr {$capacitance + $before}]
                }
                dict set rnodes $name [list $capacitance $x $y]
            }
            resist {
                lassign $words - first second value
                if {[llength $words] != 4 || ![pex_quoted $first] || ![pex_quoted $second]
                        || ![pex_decimal $value]} {
                    error "crescent: $where line $number is a garbled resist: $line"
                }
                set value [scan $value %g]
                if {$value < 0} {
                    error "crescent: $where line $number has a negative resistor: $line"
                }
                lappend resistors [list [string range $first 1 end-1] [string range $second 1 end-1] $value]
            }
            default {
                error "crescent: $where line $number is not a .res.ext line: $line"
            }
        }
    }
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {![dict exists $rnodes $node]} {
                error "crescent: $where has a resistor to node $node, which it does not declare"
            }
        }
    }
    return [dict create rnodes $rnodes resistors $resistors devices $devices]
}

proc crescent::pex_quoted {word} {
    return [expr {[string length $word] > 2 && [string index $word 0] eq "\""
        && [string index $word end] eq "\"" && [string first "\"" [string range $word 1 end-1]] < 0}]
}

# spiral and spiral_shape lines of a sizing.out file.
proc crescent::pex_read_spirals {text where} {
    set spirals [dict create]
    set shapes [dict create]
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            spiral {
                if {[llength $words] != 5} {
                    error "crescent: $where line $number is not 'spiral NAME NET_A NET_B INDUCTANCE_H': $line"
                }
                lassign $words - name a b inductance
                if {[dict exists $spirals $name]} {
                    error "crescent: $where names spiral $name twice"
                }
                if {[string equal -nocase $a $b]} {
                    error "crescent: $where gives spiral $name both terminals on $a"
                }
                pex_value $inductance "$where line $number"
                dict set spirals $name [dict create name $name a $a b $b inductance $inductance]
            }
            spiral_shape {
                set name [lindex $words 1]
                set shape [lrange $words 2 end]
                if {[llength $words] ni {10 12}
                        || [lsort [dict keys $shape]] ni {{diameter spacing turns width} {diameter lead spacing turns width}}
                        || [llength $shape] != 2 * [dict size $shape]} {
                    error "crescent: $where line $number is not 'spiral_shape NAME turns T diameter D width W spacing S ?lead L?': $line"
                }
                dict for {key value} $shape {
                    pex_value $value "$where line $number"
                }
                # the library's lead where the line gives none
                if {![dict exists $shape lead]} {
                    dict set shape lead [dict get [spiral_defaults] lead]
                }
                dict set shapes $name $shape
            }
        }
    }
    dict for {name shape} $shapes {
        if {![dict exists $spirals $name]} {
            error "crescent: $where has a spiral_shape for $name but no spiral line"
        }
    }
    dict for {name record} $spirals {
        if {![dict exists $shapes $name]} {
            error "crescent: $where has no spiral_shape for spiral $name"
        }
        dict set spirals $name shape [dict get $shapes $name]
    }
    return $spirals
}

# cell and instance lines that tools/pex_magic.tcl writes.
proc crescent::pex_read_layout_spirals {text where} {
    set cells [dict create]
    set instances {}
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[catch {llength $line}]} {
            error "crescent: $where line $number is garbled: $line"
        }
        switch -- [lindex $line 0] {
            cell {
                if {[llength $line] != 5} {
                    error "crescent: $where line $number is garbled: $line"
                }
                lassign $line - cell width length pieces
                dict set cells $cell [dict create width [pex_value $width "$where line $number"] \
                    length [pex_value $length "$where line $number"] pieces $pieces]
            }
            instance {
                if {[llength $line] != 3} {
                    error "crescent: $where line $number is garbled: $line"
                }
                lappend instances [lrange $line 1 2]
            }
            default {
                error "crescent: $where line $number is garbled: $line"
            }
        }
    }
    foreach instance $instances {
        if {![dict exists $cells [lindex $instance 1]]} {
            error "crescent: $where places [lindex $instance 1], which it does not measure"
        }
    }
    return [dict create cells $cells instances $instances]
}

# Ports of a subcircuit in a schematic, in order.
proc crescent::pex_schematic_ports {text cell where} {
    foreach entry [spice_logical_lines [split [string map {\r ""} $text] \n]] {
        set words [spice_words [dict get $entry tokens]]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} { break }
                lappend ports $word
            }
            return $ports
        }
    }
    error "crescent: $where defines no subckt $cell"
}

# -----------------------------------------------------------------------------
# Capacitance check
# -----------------------------------------------------------------------------

# Total C of each net of a netlist. Nodes joined by parasitic resistors form
# one net, named by the one node of it that is a net of the reference list
# (or by its own name when no list is given). Capacitors whose name starts
# with skip are left out.
proc crescent::pex_net_capacitance {text where {reference {}} {skip ""}} {
    set netlist [pex_read_spice $text $where]
    set parent [dict create]
    foreach element [dict get $netlist elements] {
        foreach node [dict get $element nodes] {
            dict set parent $node $node
        }
    }
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "R"} { continue }
        lassign [dict get $element nodes] first second
        set root1 [pex_find parent $first]
        set root2 [pex_find parent $second]
        if {$root1 ne $root2} {
            dict set parent $root1 $root2
        }
    }

    set names [dict create]
    if {[llength $reference]} {
        foreach net $reference {
            dict set known $net 1
        }
        dict for {node -} $parent {
            if {[dict exists $known $node]} {
                set root [pex_find parent $node]
                if {[dict exists $names $root]} {
                    error "crescent: $where joins nets [dict get $names $root] and $node by resistors"
                }
                dict set names $root $node
            }
        }
    }

    set totals [dict create]
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "C"} { continue }
        if {$skip ne "" && [string match $skip* [dict get $element name]]} { continue }
        foreach node [dict get $element nodes] {
            set root [pex_find parent $node]
            if {[llength $reference]} {
                if {![dict exists $names $root]} {
                    error "crescent: $where has capacitor [dict get $element name] on node $node, which is on no net of the plain extraction"
                }
                set net [dict get $names $root]
            } else {
                set net $node
            }
            pex_add totals $net [dict get $element value]
        }
    }
    return $totals
}

proc crescent::pex_find {parent_name node} {
    upvar 1 $parent_name parent
    set root $node
    while {[dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {[dict get $parent $node] ne $root} {
        set next [dict get $parent $node]
        dict set parent $node $root
        set node $next
    }
    return $root
}

# Holds every net's total C in candidate, apart from capacitors named with
# skip, within tolerance of the plain extraction. Returns a dict with pass,
# worst (net and relative error) and rows {net reference candidate error}.
proc crescent::pex_capacitance_check {plain candidate {skip ""} {tolerance ""}} {
    variable pex_tolerance
    if {$tolerance eq ""} {
        set tolerance $pex_tolerance
    }
    set reference [pex_net_capacitance $plain "plain extraction"]
    set measured [pex_net_capacitance $candidate "netlist" [dict keys $reference] $skip]

    set rows {}
    set pass 1
    set worst ""
    foreach net [lsort -unique [concat [dict keys $reference] [dict keys $measured]]] {
        set expected 0.0
        set found 0.0
        if {[dict exists $reference $net]} { set expected [dict get $reference $net] }
        if {[dict exists $measured $net]} { set found [dict get $measured $net] }
        if {$expected > 0} {
            set error [expr {($found - $expected) / $expected}]
        } elseif {$found == 0} {
            set error 0.0
        } else {
            set error Inf
        }
        if {$error eq "Inf" || abs($error) > $tolerance} {
            set pass 0
        }
        if {$worst eq "" || $error eq "Inf"
                || ([lindex $worst 1] ne "Inf" && abs($error) > abs([lindex $worst 1]))} {
            set worst [list $net $error]
        }
        lappend rows [list $net $expected $found $error]
    }
    if {![llength $rows]} {
        error "crescent: the plain extraction holds no capacitance"
    }
    return [dict create pass $pass worst $worst rows $rows tolerance $tolerance]
}

# -----------------------------------------------------------------------------
# Nets of the resistance network
# -----------------------------------------------------------------------------

# The net of a node name: a net or label of the .ext, or NET.nK and NET.tK
# for the nodes that extresist makes (the # of a generated name dropped).
proc crescent::pex_node_net {ext node} {
    set owner [dict get $ext owner]
    if {[dict exists $owner $node]} {
        return [dict get $owner $node]
    }
    if {[regexp {^(.+)\.[nt][0-9]+$} $node -> base]} {
        foreach name [list $base $base#] {
            if {[dict exists $owner $name]} {
                return [dict get $owner $name]
            }
        }
    }
    return ""
}

# Groups the rnodes by net. Every resistor must join two nodes of one net,
# and every net's network must be in one piece, so a cut or garbled file
# fails here.
proc crescent::pex_networks {ext res where} {
    set networks [dict create]
    set node_net [dict create]
    dict for {node record} [dict get $res rnodes] {
        set net [pex_node_net $ext $node]
        if {$net eq ""} {
            error "crescent: $where has node $node, which belongs to no net of the extraction"
        }
        dict set node_net $node $net
        dict lappend networks $net $node
    }
    set parent [dict create]
    dict for {node -} [dict get $res rnodes] {
        dict set parent $node $node
    }
    foreach resistor [dict get $res resistors] {
        lassign $resistor first second
        if {[dict get $node_net $first] ne [dict get $node_net $second]} {
            error "crescent: $where has a resistor from $first ([dict get $node_net $first]) to $second ([dict get $node_net $second])"
        }
        set root1 [pex_find parent $first]
        set root2 [pex_find parent $second]
        if {$root1 ne $root2} {
            dict set parent $root1 $root2
        }
    }
    dict for {net nodes} $networks {
        set roots [lsort -unique [lmap node $nodes {pex_find parent $node}]]
        if {[llength $roots] != 1} {
            error "crescent: $where splits net $net into [llength $roots] pieces (cut short or garbled)"
        }
    }
    return [dict create networks $networks node_net $node_net]
}

# -----------------------------------------------------------------------------
# Spirals
# -----------------------------------------------------------------------------

proc crescent::pex_shape_text {shape} {
    return "[dict get $shape turns] turns, [dict get $shape diameter] um, width [dict get $shape width] um, spacing [dict get $shape spacing] um, lead [dict get $shape lead] um"
}

proc crescent::pex_same_shape {shape parameters} {
    foreach key {turns diameter width spacing lead} {
        if {abs([dict get $shape $key] - [dict get $parameters $key]) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Matches the layout's spirals, each with the nets of its terminals, to the
# expected ones by their pair of nets. Every fault found is reported in one
# error, each naming its spiral.
proc crescent::pex_match_spirals {expected placed source} {
    set faults {}
    set matches [dict create]
    set used [dict create]
    set reported [dict create]

    # A shorted spiral is named by the expected one that has its shape and
    # one of its nets, which the short has kept.
    foreach spiral $placed {
        set a [dict get $spiral net_a]
        set b [dict get $spiral net_b]
        if {$a ne $b} { continue }
        set name "instance [dict get $spiral path]"
        dict for {key record} $expected {
            if {![dict exists $reported $key]
                    && ([string equal -nocase $a [dict get $record a]] || [string equal -nocase $a [dict get $record b]])
                    && [pex_same_shape [dict get $record shape] [dict get $spiral parameters]]} {
                set name "$key (instance [dict get $spiral path])"
                dict set reported $key 1
                break
            }
        }
        lappend faults "spiral $name is shorted: both terminals are on net $a"
        dict set used [dict get $spiral path] 1
    }

    dict for {key record} $expected {
        if {[dict exists $reported $key]} { continue }
        set pair [lsort [string tolower [list [dict get $record a] [dict get $record b]]]]
        set found {}
        foreach spiral $placed {
            if {[dict exists $used [dict get $spiral path]]} { continue }
            if {[lsort [string tolower [list [dict get $spiral net_a] [dict get $spiral net_b]]]] eq $pair} {
                lappend found $spiral
            }
        }
        if {![llength $found]} {
            lappend faults "spiral $key ([dict get $record a] to [dict get $record b], [pex_shape_text [dict get $record shape]]) of $source is missing from the layout"
            continue
        }
        if {[llength $found] > 1} {
            lappend faults "spiral $key: [llength $found] spirals of the layout lie between [dict get $record a] and [dict get $record b] ([join [lmap spiral $found {dict get $spiral path}] {, }])"
            foreach spiral $found { dict set used [dict get $spiral path] 1 }
            continue
        }
        set spiral [lindex $found 0]
        dict set used [dict get $spiral path] 1
        if {![pex_same_shape [dict get $record shape] [dict get $spiral parameters]]} {
            lappend faults "spiral $key between [dict get $record a] and [dict get $record b] is drawn as [dict get $spiral cell], but $source wants [pex_shape_text [dict get $record shape]]"
            continue
        }
        dict set matches $key $spiral
    }

    foreach spiral $placed {
        if {[dict exists $used [dict get $spiral path]]} { continue }
        lappend faults "extra spiral [dict get $spiral path] ([dict get $spiral cell]) between [dict get $spiral net_a] and [dict get $spiral net_b] is not in $source"
    }
    if {[llength $faults]} {
        error "crescent: [join $faults "\ncrescent: "]"
    }
    return $matches
}

# -----------------------------------------------------------------------------
# Network reduction
# -----------------------------------------------------------------------------
# Inner nodes with a short time constant are eliminated by the star-mesh
# transform, which keeps the resistance between the remaining nodes exact.
# Each capacitor at an eliminated node moves to its neighbours in proportion
# to their conductances, so no capacitance is lost.

proc crescent::pex_reduce {graph_name caps_name keep} {
    variable pex_tau_max
    variable pex_degree_max
    upvar 1 $graph_name graph
    upvar 1 $caps_name caps

    # A node whose neighbour goes is looked at again, so one pass over the
    # growing queue reaches the same end as repeated passes.
    set queue [lsort [array names graph]]
    for {set index 0} {$index < [llength $queue]} {incr index} {
        set node [lindex $queue $index]
        if {[dict exists $keep $node] || ![info exists graph($node)]} { continue }
        set neighbours $graph($node)
        set degree [dict size $neighbours]
        if {$degree == 0 || $degree > $pex_degree_max} { continue }
        set total 0.0
        dict for {other g} $neighbours { set total [expr {$total + $g}] }
        set charge 0.0
        if {[info exists caps($node)]} {
            dict for {other c} $caps($node) { set charge [expr {$charge + $c}] }
        }
        if {$charge / $total > $pex_tau_max} { continue }

        # star to mesh
        set pairs [dict keys $neighbours]
        foreach first $pairs {
            dict unset graph($first) $node
        }
        for {set i 0} {$i < $degree} {incr i} {
            set first [lindex $pairs $i]
            set g1 [expr {[dict get $neighbours $first] / $total}]
            for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                set second [lindex $pairs $j]
                set g [expr {$g1 * [dict get $neighbours $second]}]
                if {[dict exists $graph($first) $second]} {
                    set g [expr {$g + [dict get $graph($first) $second]}]
                }
                dict set graph($first) $second $g
                dict set graph($second) $first $g
            }
        }

        # capacitors to the neighbours
        if {[info exists caps($node)]} {
            dict for {other c} $caps($node) {
                dict unset caps($other) $node
                dict for {first g} $neighbours {
                    pex_add_cap caps $first $other [expr {$c * $g / $total}]
                }
            }
            unset caps($node)
        }
        unset graph($node)
        lappend queue {*}$pairs
    }
}

proc crescent::pex_add_cap {caps_name first second value} {
    upvar 1 $caps_name caps
    if {$first eq $second} {
        error "crescent: a capacitor from node $first to itself"
    }
    foreach {one two} [list $first $second $second $first] {
        if {![info exists caps($one)]} { set caps($one) [dict create] }
        pex_add caps($one) $two $value
    }
}

# Adds value to a key of a dict of reals.
proc crescent::pex_add {dict_name key value} {
    upvar 1 $dict_name entries
    if {[info exists entries] && [dict exists $entries $key]} {
        dict set entries $key [expr {[dict get $entries $key] + $value}]
    } else {
        dict set entries $key $value
    }
}

# -----------------------------------------------------------------------------
# Merge
# -----------------------------------------------------------------------------
# Devices and the resistance network come from extresist, every capacitance
# from the plain extraction. A net's C to the substrate is spread over its
# nodes in proportion to extresist's own share of each node (its area and
# edge C), and coupling C sits between the two nets' anchors, the nodes
# with the largest share. Between two nodes of one net lie a few ohm, which
# against a few fF of coupling moves nothing at 2.44 GHz, while spreading it
# would multiply the elements.

proc crescent::pex_merge {inputs} {
    variable pex_r_min
    variable pex_spiral_prefix
    dict with inputs {}

    set ext   [pex_read_ext [pex_read_file $ext_path "extraction"] $ext_path]
    set res   [pex_read_res [pex_read_file $res_path "resistance extraction"] $res_path]
    set plain [pex_read_spice [pex_read_file $plain_path "plain netlist"] $plain_path]
    set rc    [pex_read_spice [pex_read_file $rc_path "resistance netlist"] $rc_path]
    set layout [pex_read_layout_spirals [pex_read_file $spirals_path "spiral list"] $spirals_path]
    set substrate [dict get $ext substrate]

    # resistance network
    set nets [pex_networks $ext $res $res_path]
    set networks [dict get $nets networks]
    set node_net [dict get $nets node_net]
    set rnodes [dict get $res rnodes]
    # ext2spice drops a resistor between two names of one net (a label and
    # the net's name), which shorts it; the network here keeps it.
    set aliased 0
    foreach resistor [dict get $res resistors] {
        lassign $resistor first second
        if {[dict exists $ext owner $first] && [dict exists $ext owner $second]} {
            incr aliased
        }
    }
    set rc_resistors [llength [pex_elements $rc R]]
    if {$rc_resistors != [llength [dict get $res resistors]] - $aliased} {
        error "crescent: $rc_path holds $rc_resistors resistors, $res_path [llength [dict get $res resistors]] of which $aliased join two names of one net"
    }

    # devices: the same in both netlists, each terminal on the same net
    set plain_devices [pex_elements $plain device]
    set rc_devices [pex_elements $rc device]
    if {[llength $plain_devices] != [llength $rc_devices]} {
        error "crescent: $plain_path holds [llength $plain_devices] devices, $rc_path [llength $rc_devices]"
    }
    set terminals [dict create]
    foreach first $plain_devices second $rc_devices {
        foreach key {name model} {
            if {[dict get $first $key] ne [dict get $second $key]} {
                error "crescent: device [dict get $first name] differs between $plain_path and $rc_path in its $key"
            }
        }
        # The plain extraction puts a net's spare diffusion onto one device
        # of the net, which the network extraction drops, so the junction
        # areas may differ and the plain ones are written.
        set sizes1 [lsearch -all -inline -not -regexp [dict get $first params] {^(ad|as|pd|ps)=}]
        set sizes2 [lsearch -all -inline -not -regexp [dict get $second params] {^(ad|as|pd|ps)=}]
        if {$sizes1 ne $sizes2} {
            error "crescent: device [dict get $first name] has sizes '$sizes1' in $plain_path but '$sizes2' in $rc_path"
        }
        if {[llength [dict get $first nodes]] != [llength [dict get $second nodes]]} {
            error "crescent: device [dict get $first name] has a different number of nodes in $rc_path"
        }
        foreach net [dict get $first nodes] node [dict get $second nodes] {
            if {[dict exists $rnodes $node]} {
                set found [dict get $node_net $node]
            } elseif {[dict exists $networks $net]} {
                error "crescent: device [dict get $second name] of $rc_path is on node $node, which is not in the resistance network of $net"
            } elseif {$node ne $net} {
                error "crescent: device [dict get $second name] of $rc_path is on node $node, which is neither in a resistance network nor the net $net (cut short or garbled)"
            } else {
                set found $net
            }
            if {$found ne $net} {
                error "crescent: device [dict get $first name] is on net $net in $plain_path but on node $node ($found) in $rc_path"
            }
            dict set terminals $node 1
        }
    }

    # Nets asked to be lumped lose their network and become one node.
    set rename [dict create]
    set lumped {}
    if {[info exists lump]} {
        set lumped $lump
    }
    foreach net $lumped {
        if {![dict exists $ext nets $net]} {
            error "crescent: the net $net to be lumped is no net of $ext_path"
        }
        if {[dict exists $networks $net]} {
            foreach node [dict get $networks $net] {
                dict set rename $node $net
            }
            dict unset networks $net
        }
    }

    # Node names: a network's rnodes keep extresist's names, except that the
    # net's own name goes to its main node, the one at the net's label.
    set weights [dict create]
    set anchor [dict create]
    set main [dict create]
    dict for {net nodes} $networks {
        set sum 0.0
        foreach node $nodes {
            set sum [expr {$sum + max(0.0, [lindex [dict get $rnodes $node] 0])}]
        }
        set best ""
        foreach node [lsort $nodes] {
            set c [expr {max(0.0, [lindex [dict get $rnodes $node] 0])}]
            set share [expr {$sum > 0 ? $c / $sum : 1.0 / [llength $nodes]}]
            dict set weights $net $node $share
            if {$best eq "" || $share > [dict get $weights $net $best]} {
                set best $node
            }
        }
        set centre ""
        if {[dict exists $rnodes $net]} {
            set centre $net
        } else {
            lassign [dict get $ext nets $net] x y
            foreach node [lsort $nodes] {
                lassign [dict get $rnodes $node] - nx ny
                if {$nx == $x && $ny == $y} {
                    set centre $node
                    break
                }
            }
            if {$centre eq ""} {
                set centre $best
            }
            dict set rename $centre $net
        }
        dict set main $net $centre
        dict set anchor $net $best
    }
    foreach net [dict keys [dict get $ext nets]] {
        if {![dict exists $networks $net]} {
            dict set main $net $net
            dict set anchor $net $net
        }
    }

    # capacitance of the plain extraction onto the nodes
    lassign [pex_distributed_gates [dict get $res resistors] $rc_devices [pex_poly_sheet]] network gates
    array set graph {}
    array set caps {}
    foreach resistor $network {
        lassign $resistor first second value
        if {![dict exists $networks [dict get $node_net $first]]} { continue }
        set g [expr {1.0 / max($value, $pex_r_min)}]
        pex_add graph($first) $second $g
        pex_add graph($second) $first $g
    }
    foreach element [dict get $plain elements] {
        if {[dict get $element kind] eq "R"} {
            error "crescent: $plain_path holds resistor [dict get $element name]"
        }
        if {[dict get $element kind] ne "C"} { continue }
        lassign [dict get $element nodes] first second
        set value [dict get $element value]
        foreach net [list $first $second] {
            if {![dict exists [dict get $ext owner] $net] || [dict get $ext owner $net] ne $net} {
                error "crescent: $plain_path has capacitor [dict get $element name] on $net, which is no net of $ext_path"
            }
        }
        if {$first eq $second} {
            error "crescent: $plain_path has capacitor [dict get $element name] from $first to itself"
        }
        if {$second eq $substrate || $first eq $substrate} {
            set net [expr {$second eq $substrate ? $first : $second}]
            set ground [dict get $main $substrate]
            if {[dict exists $networks $net]} {
                dict for {node share} [dict get $weights $net] {
                    if {$share > 0} {
                        pex_add_cap caps $node $ground [expr {$value * $share}]
                    }
                }
            } else {
                pex_add_cap caps $net $ground $value
            }
        } else {
            pex_add_cap caps [dict get $anchor $first] [dict get $anchor $second] $value
        }
    }

    # spirals: terminal nets from the labels at the winding's two ends
    set placed {}
    foreach instance [dict get $layout instances] {
        lassign $instance path cell
        set record [dict create path $path cell $cell \
            parameters [spiral_parse_name $cell]]
        foreach end {A B} {
            set label $path.$end
            if {![dict exists [dict get $ext owner] $label]} {
                error "crescent: spiral instance $path has its terminal $end on no net of $ext_path"
            }
            set net [dict get $ext owner $label]
            set node $label
            if {![dict exists $rnodes $label]} {
                if {[dict exists $networks $net]} {
                    error "crescent: spiral instance $path: label $label is missing from the resistance network of $net"
                }
                set node $net
            }
            dict set record net_[string tolower $end] $net
            dict set record node_[string tolower $end] $node
        }
        lappend placed $record
    }
    set matches [pex_match_spirals $expected $placed $spirals_source]

    # protected nodes: terminals, labels, the main nodes and spiral ends
    set keep $terminals
    dict for {node -} $rnodes {
        if {![regexp {\.[nt][0-9]+$} $node]} { dict set keep $node 1 }
    }
    dict for {node -} $rename { dict set keep $node 1 }
    foreach spiral $placed {
        dict set keep [dict get $spiral node_a] 1
        dict set keep [dict get $spiral node_b] 1
    }
    set before [array size graph]
    pex_reduce graph caps $keep

    # spiral elements of the model, C once
    set ground [pex_node_name $rename [dict get $main $substrate]]
    set spiral_lines {}
    set spiral_list {}
    dict for {key spiral} $matches {
        set cell [dict get $spiral cell]
        set measured [dict get $layout cells $cell]
        set parameters [dict get $spiral parameters]
        set model [spiral_model $parameters]
        set expected_length [dict get $model rm5_length]
        if {abs([dict get $measured length] - $expected_length) > 0.01 * $expected_length
                || abs([dict get $measured width] - [dict get $parameters width]) > 1e-6} {
            error "crescent: spiral $key: Magic measures its rm5 as w = [dict get $measured width], l = [dict get $measured length] um, the library's $cell has w = [dict get $parameters width], l = [format %.2f $expected_length] um"
        }
        set node_a [pex_node_name $rename [dict get $spiral node_a]]
        set node_b [pex_node_name $rename [dict get $spiral node_b]]
        lappend spiral_lines [format "Rspiral_%s %s %s %s w=%s l=%s" $key $node_a $node_b \
            [tech::interconnect_model m5] [spiral_model_length [dict get $measured width]] \
            [spiral_model_length [dict get $measured length]]]
        lappend spiral_lines [format "%s%s_a %s %s %.6e" $pex_spiral_prefix $key $node_a $ground [dict get $model c_a]]
        lappend spiral_lines [format "%s%s_b %s %s %.6e" $pex_spiral_prefix $key $node_b $ground [dict get $model c_b]]
        lappend spiral_lines [format "%s%s_ab %s %s %.6e" $pex_spiral_prefix $key $node_a $node_b [dict get $model c_overlap]]

        # The bench puts the inductance and the joints' R in series; the
        # lead, pad, via and underpass are wires of the netlist.
        set record [dict get $expected $key]
        if {[string equal -nocase [dict get $record a] [dict get $spiral net_a]]} {
            set ends [list $node_a $node_b]
        } else {
            set ends [list $node_b $node_a]
        }
        set joints [expr {[dict get $model r_winding] - [dict get $model r_rm5]}]
        lappend spiral_list [format "spiral %-4s %-10s %-10s %s r=%.4f" $key {*}$ends \
            [dict get $record inductance] $joints]
    }

    # ports in the schematic's order
    set ports [dict get $ext ports]
    foreach port $ports {
        if {[dict get $ext owner $port] ne $port} {
            error "crescent: port $port lies on net [dict get $ext owner $port], which another label names"
        }
    }
    if {[info exists schematic_ports]} {
        set lower [lsort [string tolower $ports]]
        if {[lsort [string tolower $schematic_ports]] ne $lower} {
            error "crescent: the layout has ports [join $ports {, }], the schematic [join $schematic_ports {, }]"
        }
        set ordered {}
        foreach port $schematic_ports {
            lappend ordered [lindex $ports [lsearch -exact [string tolower $ports] [string tolower $port]]]
        }
        set ports $ordered
    }

    # netlist text
    set lines {}
    lappend lines ".subckt $cell_name [join $ports]"
    lappend lines "* devices"
    foreach device $rc_devices original $plain_devices {
        set nodes [lmap node [dict get $device nodes] {pex_node_name $rename $node}]
        lappend lines [join [list [dict get $device name] {*}$nodes [dict get $device model] {*}[dict get $original params]]]
    }
    lappend lines "* spirals: the kit's met5 resistor at the measured rm5 size, the model's C"
    lappend lines {*}$spiral_lines
    lappend lines "* resistance network"
    set count 0
    foreach node [lsort [array names graph]] {
        dict for {other g} $graph($node) {
            if {[string compare $node $other] >= 0} { continue }
            lappend lines [format "Rp%d %s %s %.6g" [incr count] \
                [pex_node_name $rename $node] [pex_node_name $rename $other] [expr {1.0 / $g}]]
        }
    }
    set resistors $count
    lappend lines "* capacitance"
    set count 0
    foreach node [lsort [array names caps]] {
        dict for {other c} $caps($node) {
            if {[string compare $node $other] >= 0 || $c <= 0} { continue }
            lappend lines [format "Cp%d %s %s %.6g" [incr count] \
                [pex_node_name $rename $node] [pex_node_name $rename $other] $c]
        }
    }
    lappend lines ".ends $cell_name"

    return [dict create netlist "[join $lines \n]\n" spirals $spiral_list \
        nodes_before $before nodes [array size graph] resistors $resistors capacitors $count \
        nets [dict size [dict get $ext nets]] networks [dict size $networks] \
        devices [llength $rc_devices] gates $gates]
}

# Poly's sheet R in ohm, from the extract style of Magic's tech file.
proc crescent::pex_poly_sheet {} {
    set path [spiral_model_techfile]
    set style [spiral_model_style [spiral_model_tech_section $path extract] $path extract]
    return [expr {[spiral_model_tech_value $style {resist (allpolynonres)/active} $path] / 1000.0}]
}

# extresist puts a finger's gate terminal at one point between its two
# contacted heads, joined to each by the poly of half the channel and the
# head, so the finger counts a quarter of its channel's poly R. A gate fed
# from both ends acts as a twelfth of it, so each of the two resistors
# loses two thirds of its half channel (sheet W / 2 / L). Gates with
# another number of resistors, a shared gate node, a resistor to another
# gate or one under the half channel are left as they are. Returns the
# resistors and the count of gates changed.
proc crescent::pex_distributed_gates {resistors devices sheet} {
    set half [dict create]
    set shared [dict create]
    foreach device $devices {
        if {![string match *fet* [dict get $device model]]} { continue }
        set gate [lindex [dict get $device nodes] 1]
        set size [dict create]
        foreach word [dict get $device params] {
            if {[regexp {^([wl])=(\S+)$} [string tolower $word] -> key value]} {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "crescent: device [dict get $device name] has $key = '$value'"
                }
                dict set size $key $value
            }
        }
        if {[dict size $size] != 2} {
            error "crescent: device [dict get $device name] gives no w and l"
        }
        if {[dict exists $half $gate]} {
            dict set shared $gate 1
        }
        dict set half $gate [expr {$sheet * [dict get $size w] / 2.0 / [dict get $size l]}]
    }

    set incident [dict create]
    set index 0
    foreach resistor $resistors {
        lassign $resistor first second
        foreach node [list $first $second] other [list $second $first] {
            if {[dict exists $half $node]} {
                dict lappend incident $node [list $index $other]
            }
        }
        incr index
    }

    set changed 0
    dict for {gate ends} $incident {
        if {[llength $ends] != 2 || [dict exists $shared $gate]} { continue }
        set cut [expr {2.0 / 3.0 * [dict get $half $gate]}]
        set fit 1
        foreach end $ends {
            lassign $end index other
            if {[dict exists $half $other] || [lindex $resistors $index 2] < [dict get $half $gate]} {
                set fit 0
            }
        }
        if {!$fit} { continue }
        foreach end $ends {
            set index [lindex $end 0]
            lset resistors $index 2 [expr {[lindex $resistors $index 2] - $cut}]
        }
        incr changed
    }
    return [list $resistors $changed]
}

# The written name of a node.
proc crescent::pex_node_name {rename node} {
    if {[dict exists $rename $node]} {
        return [dict get $rename $node]
    }
    return $node
}

proc crescent::pex_elements {netlist kind} {
    set result {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq $kind} {
            lappend result $element
        }
    }
    return $result
}

package provide crescent_pex 0.1
