# =============================================================================
# spiral_netlist.tcl       spiral inductance inserted into a netlist
# =============================================================================

package require crescent

namespace eval crescent {
    variable spiral_leak_ohm 1e9
}

# The kit's met5 resistor, which extraction makes of a spiral's winding.
proc crescent::spiral_device {} {
    return [tech::interconnect_model m5]
}

# -----------------------------------------------------------------------------
# Spiral records
# -----------------------------------------------------------------------------

proc crescent::spiral_record_check {record position} {
    if {[catch {dict size $record}]} {
        error "crescent: spiral record $position is not a dictionary ($record)"
    }
    set label "record $position"
    if {[dict exists $record name]} {
        set label [dict get $record name]
    }
    foreach key {name a b inductance} {
        if {![dict exists $record $key]} {
            error "crescent: spiral $label has no key '$key'"
        }
    }
    foreach key [dict keys $record] {
        if {$key ni {name a b inductance resistance c_a c_b c_ab ground subckt}} {
            error "crescent: spiral $label has an unknown key '$key'"
        }
    }

    set name [dict get $record name]
    if {![string is wordchar -strict $name]} {
        error "crescent: spiral name '$name' is not a word"
    }
    foreach key {a b subckt} {
        if {[dict exists $record $key]
                && ![regexp {^[^\s=;,(){}'\"]+$} [dict get $record $key]]} {
            error "crescent: spiral $name $key = '[dict get $record $key]' is not a net or subckt name"
        }
    }
    if {[string equal -nocase [dict get $record a] [dict get $record b]]} {
        error "crescent: spiral $name has both terminals on net [dict get $record a]"
    }

    # Only a plain decimal is accepted, because it is written into the
    # netlist as given and must read the same in ngspice as in Tcl.
    set inductance [dict get $record inductance]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $inductance]} {
        error "crescent: spiral $name inductance '$inductance' is not a number in henry"
    }
    set value [scan $inductance %g]
    if {!($value > 0) || $value > 1e300} {
        error "crescent: spiral $name inductance $inductance is not a positive finite value"
    }
    foreach {key unit} {resistance ohm c_a F c_b F c_ab F} {
        if {![dict exists $record $key]} { continue }
        set amount [dict get $record $key]
        if {![regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $amount]
                || [scan $amount %g] > 1e300} {
            error "crescent: spiral $name $key '$amount' is not a finite number in $unit, at least 0"
        }
    }
    if {([dict exists $record c_a] || [dict exists $record c_b]) && ![dict exists $record ground]} {
        error "crescent: spiral $name has shunt C but no ground net"
    }
    if {[dict exists $record ground]
            && ![regexp {^[^\s=;,(){}'\"]+$} [dict get $record ground]]} {
        error "crescent: spiral $name ground = '[dict get $record ground]' is not a net name"
    }
    return $name
}

# -----------------------------------------------------------------------------
# SPICE text
# -----------------------------------------------------------------------------

# Value of a SPICE number with an optional scale suffix (1.5meg, 2p, 1e15),
# or an empty string when the text is not a number.
proc crescent::spice_number {text} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {prefix factor} {
        meg 1e6   mil 25.4e-6 t 1e12   g 1e9    k 1e3
        m   1e-3  u   1e-6    n 1e-9   p 1e-12  f 1e-15  a 1e-18
    } {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {[scan $mantissa %g] * $scale}]
}

# Where the code of a line ends: at ';' or at '$' or '//' after a blank.
proc crescent::spice_code_end {line} {
    if {[regexp -indices {;|(?:^|\s)(?:\$|//)} $line match]} {
        return [lindex $match 0]
    }
    return [string length $line]
}

# Words of a logical line with 'W = 4' closed up to 'W=4'.
proc crescent::spice_words {tokens} {
    set text [join [lmap token $tokens {lindex $token 0}]]
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
}

# Logical lines of a netlist: continuation lines joined, comment lines and
# .control blocks left out, nothing read after .end. Each token keeps its
# physical line and columns so that a node can be renamed in place.
proc crescent::spice_logical_lines {lines} {
    set logical {}
    set current {}
    set control 0
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trimright [lindex $lines $index] \r]
        set first [lindex [regexp -inline {\S+} $line] 0]
        if {$control} {
            if {[string equal -nocase $first .endc]} {
                set control 0
            }
            continue
        }
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }

        set start 0
        if {[string index $first 0] eq "+"} {
            set start [expr {[string first + $line] + 1}]
        }
        set code [string range $line $start [expr {[spice_code_end $line] - 1}]]
        if {[string trim $code] eq "" && $start == 0} {
            continue
        }

        if {$start} {
            if {$current eq ""} {
                error "crescent: netlist line [expr {$index + 1}] continues no line"
            }
        } else {
            if {$current ne ""} {
                lappend logical $current
                set current {}
            }
            if {[string equal -nocase $first .control]} {
                set control [expr {$index + 1}]
                continue
            }
            if {[string equal -nocase $first .end]} {
                return $logical
            }
            set current [dict create line [expr {$index + 1}] tokens {}]
        }

        foreach span [regexp -all -indices -inline {\S+} $code] {
            lassign $span left right
            dict lappend current tokens [list [string range $code $left $right] \
                $index [expr {$start + $left}] [expr {$start + $right}]]
        }
        dict set current last $index
    }
    if {$control} {
        error "crescent: netlist .control at line $control has no .endc"
    }
    if {$current ne ""} {
        lappend logical $current
    }
    return $logical
}

# Scopes of a netlist: the top level (key "") and one for each .subckt,
# each with its ports and elements.
proc crescent::spice_scopes {lines} {
    set scopes [dict create "" [dict create name "" line 0 ports {}]]
    set elements [dict create "" {}]
    set globals {}
    set stack {}
    foreach entry [spice_logical_lines $lines] {
        set words [spice_words [dict get $entry tokens]]
        set first [string tolower [lindex $words 0]]
        set line  [dict get $entry line]
        switch -- $first {
            .subckt {
                set name [lindex $words 1]
                if {$name eq "" || [string first = $name] >= 0} {
                    error "crescent: netlist .subckt at line $line has no name"
                }
                set key [string tolower $name]
                if {[dict exists $scopes $key]} {
                    error "crescent: netlist defines subckt $name twice (line $line)"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0
                            || [string equal -nocase $word params:]} {
                        break
                    }
                    lappend ports $word
                }
                dict set scopes $key [dict create name $name line $line ports $ports]
                dict set elements $key {}
                lappend stack $key
            }
            .ends {
                if {![llength $stack]} {
                    error "crescent: netlist .ends at line $line closes no .subckt"
                }
                set key [lindex $stack end]
                set name [lindex $words 1]
                if {$name ne "" && ![string equal -nocase $name $key]} {
                    error "crescent: netlist .ends $name at line $line closes subckt [dict get $scopes $key name]"
                }
                set stack [lrange $stack 0 end-1]
            }
            .global {
                lappend globals {*}[string tolower [lrange $words 1 end]]
            }
            default {
                if {[string index $first 0] eq "."} {
                    continue
                }
                set key [lindex $stack end]
                dict set entry words $words
                dict lappend elements $key $entry
            }
        }
    }
    if {[llength $stack]} {
        set key [lindex $stack end]
        error "crescent: netlist subckt [dict get $scopes $key name] (line [dict get $scopes $key line]) has no .ends"
    }
    dict for {key list} $elements {
        dict set scopes $key elements $list
    }
    return [list $scopes $globals]
}

proc crescent::spice_scope_label {scope} {
    if {[dict get $scope name] eq ""} {
        return "the top level"
    }
    return "subckt [dict get $scope name]"
}

# -----------------------------------------------------------------------------
# Chain walk
# -----------------------------------------------------------------------------

# Sorts the elements of one scope into the spiral pieces (R elements of the
# kit's met5 resistor model) and what each net touches: piece, cap, leak (an
# R of at least spiral_leak_ohm to ground), or other.
proc crescent::spiral_scope_index {scope globals} {
    variable spiral_leak_ohm
    set device [string tolower [spiral_device]]
    set where [spice_scope_label $scope]
    set pieces  [dict create]
    set touches [dict create]
    set names   [dict create]
    set spellings [dict create]

    foreach port [dict get $scope ports] {
        dict lappend touches [string tolower $port] {other port}
        dict set spellings [string tolower $port] $port
    }
    foreach net $globals {
        dict lappend touches $net {other global}
    }

    set id 0
    foreach element [dict get $scope elements] {
        incr id
        set words [dict get $element words]
        set lower [string tolower $words]
        set name  [lindex $words 0]
        set line  [dict get $element line]
        dict set names [lindex $lower 0] $line
        foreach word [lrange $words 1 end] {
            if {![dict exists $spellings [string tolower $word]]} {
                dict set spellings [string tolower $word] $word
            }
        }
        set letter [string index [lindex $lower 0] 0]

        if {$letter eq "r"} {
            if {[llength $words] < 4} {
                error "crescent: netlist device $name at line $line in $where has too few fields"
            }
            set model [lsearch -exact $lower $device]
            if {$model >= 0} {
                set nodes [lrange $lower 1 2]
                if {$model != 3 || [string first = [join $nodes]] >= 0} {
                    error "crescent: netlist device $name at line $line in $where has too few fields before its model"
                }
                set parameters [dict create]
                set rest [join [lrange $lower 4 end]]
                set pattern {^\s*([^\s=]+)=(\{[^\}]*\}|'[^']*'|[^\s\{']+)}
                while {[regexp $pattern $rest match key value]} {
                    dict set parameters $key $value
                    set rest [string range $rest [string length $match] end]
                }
                if {[string trim $rest] ne ""} {
                    error "crescent: netlist device $name at line $line in $where has garbled parameters at '[string trim $rest]'"
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "crescent: netlist device $name at line $line in $where has no $key"
                    }
                    set value [dict get $parameters $key]
                    if {[string index $value 0] ni {\{ '}
                            && !([spice_number $value] ne "" && [spice_number $value] > 0)} {
                        error "crescent: netlist device $name at line $line in $where has $key = $value"
                    }
                }
                dict set pieces $id [dict create name $name nodes $nodes element $element]
                foreach node $nodes {
                    dict lappend touches $node [list piece $id]
                }
                continue
            }

            set nodes [lrange $lower 1 2]
            set value [lindex $lower 3]
            foreach word [lrange $lower 3 end] {
                if {[regexp {^(?:r|resistance)=(.+)$} $word -> value]} {
                    break
                }
            }
            set ohm [spice_number $value]
            set kind other
            if {"0" in $nodes && $ohm ne "" && $ohm >= $spiral_leak_ohm} {
                set kind leak
            }
            foreach node $nodes {
                dict lappend touches $node [list $kind $id]
            }
            continue
        }

        if {$letter eq "c"} {
            foreach node [lrange $lower 1 2] {
                dict lappend touches $node [list cap $id]
            }
            continue
        }

        # Node positions differ by element type, so every word but the
        # parameters counts as a touched net.
        foreach word [lrange $lower 1 end] {
            if {[string first = $word] < 0} {
                dict lappend touches $word [list other $id]
            }
        }
    }
    return [dict create pieces $pieces touches $touches names $names \
        spellings $spellings]
}

# Follows the chain from net a through the piece start. Returns {ok chain}
# or {fail reason}. The walk passes only nets that touch exactly two pieces
# and otherwise caps and leaks, and that are no spiral terminal (stops).
proc crescent::spiral_walk {index start a b stops} {
    set spellings [dict get $index spellings]
    set pieces  [dict get $index pieces]
    set touches [dict get $index touches]
    set node    $a
    set device  $start
    set chain   [list $start]
    set limit   [dict size $pieces]
    for {set step 0} {$step < $limit} {incr step} {
        lassign [dict get $pieces $device nodes] first second
        set next [expr {$first eq $node ? $second : $first}]
        if {$next eq $b} {
            return [list ok $chain]
        }

        set blocked [dict exists $stops $next]
        set found {}
        foreach touch [dict get $touches $next] {
            lassign $touch kind id
            switch -- $kind {
                piece   { lappend found $id }
                cap     -
                leak    {}
                default { set blocked 1 }
            }
        }
        if {[llength $found] > 2} {
            return [list fail "branches at net [dict get $spellings $next] into [llength $found] [spiral_device] devices"]
        }
        if {$blocked || [llength $found] < 2} {
            return [list fail "ends in net [dict get $spellings $next]"]
        }
        set device [lindex [lsearch -all -inline -exact -not $found $device] 0]
        lappend chain $device
        set node $next
    }
    return [list fail "does not end within $limit devices"]
}

proc crescent::spiral_chain {index record stops where} {
    set name [dict get $record name]
    set a [string tolower [dict get $record a]]
    set b [string tolower [dict get $record b]]
    set pieces [dict get $index pieces]

    set starts {}
    if {[dict exists $index touches $a]} {
        foreach touch [dict get $index touches $a] {
            lassign $touch kind id
            if {$kind eq "piece" && $id ni $starts} {
                lappend starts $id
            }
        }
    }
    if {![llength $starts]} {
        error "crescent: spiral $name has no [spiral_device] chain from [dict get $record a] to [dict get $record b] in $where (no device on net [dict get $record a])"
    }

    set chains {}
    set failures {}
    foreach start $starts {
        lassign [spiral_walk $index $start $a $b $stops] status result
        if {$status eq "ok"} {
            lappend chains $result
        } else {
            lappend failures "from [dict get $pieces $start name] $result"
        }
    }
    if {[llength $chains] > 1} {
        set first [lmap chain $chains {dict get $pieces [lindex $chain 0] name}]
        error "crescent: spiral $name has parallel [spiral_device] chains from [dict get $record a] to [dict get $record b] in $where (starting at [join $first {, }])"
    }
    if {![llength $chains]} {
        error "crescent: spiral $name has no [spiral_device] chain from [dict get $record a] to [dict get $record b] in $where: the chain [join $failures {; }]"
    }
    return [lindex $chains 0]
}

# -----------------------------------------------------------------------------
# Insertion
# -----------------------------------------------------------------------------

proc crescent::spiral_insert {text spirals} {
    if {[catch {llength $spirals}]} {
        error "crescent: spiral list is not a list"
    }

    # records
    set names [dict create]
    set position 0
    foreach record $spirals {
        incr position
        set name [spiral_record_check $record $position]
        set key [string tolower $name]
        if {[dict exists $names $key]} {
            error "crescent: spiral name $name is used twice"
        }
        dict set names $key $record
    }

    set lines [split $text \n]
    lassign [spice_scopes $lines] scopes globals
    set words [dict create]
    foreach word [regexp -all -inline {[^\s=(),{}'\"]+} [string tolower $text]] {
        dict set words $word 1
    }

    # spirals by scope, in name order so that the list order does not matter
    set by_scope [dict create]
    foreach key [lsort [dict keys $names]] {
        set record [dict get $names $key]
        set scope ""
        if {[dict exists $record subckt]} {
            set scope [string tolower [dict get $record subckt]]
            if {![dict exists $scopes $scope]} {
                error "crescent: spiral [dict get $record name] names subckt [dict get $record subckt], which the netlist does not define"
            }
        }
        dict lappend by_scope $scope $record
    }

    set edits {}
    dict for {scope_key scope} $scopes {
        set where [spice_scope_label $scope]
        set index [spiral_scope_index $scope $globals]
        set records {}
        if {[dict exists $by_scope $scope_key]} {
            set records [dict get $by_scope $scope_key]
        }

        set stops [dict create]
        foreach record $records {
            dict set stops [string tolower [dict get $record a]] 1
            dict set stops [string tolower [dict get $record b]] 1
        }

        set owners [dict create]
        foreach record $records {
            set name [dict get $record name]
            set chain [spiral_chain $index $record $stops $where]
            foreach id $chain {
                if {[dict exists $owners $id]} {
                    error "crescent: spirals [dict get $owners $id] and $name both claim device [dict get $index pieces $id name] in $where"
                }
                dict set owners $id $name
            }
            lappend edits [spiral_edit $index $record [lindex $chain 0] $where words]
        }

        set unclaimed {}
        dict for {id piece} [dict get $index pieces] {
            if {![dict exists $owners $id]} {
                lappend unclaimed [dict get $piece name]
            }
        }
        if {[llength $unclaimed] == 1} {
            error "crescent: [spiral_device] device [lindex $unclaimed 0] in $where matches no spiral"
        } elseif {[llength $unclaimed]} {
            error "crescent: [spiral_device] devices [join $unclaimed {, }] in $where match no spiral"
        }
    }

    # Every edit renames one token in place and adds one line after the
    # device, so the rest of the text is kept byte for byte.
    set inserts [dict create]
    foreach edit $edits {
        lassign $edit line left right node after inductor
        set physical [lindex $lines $line]
        lset lines $line [string replace $physical $left $right $node]
        set ending ""
        if {[string index [lindex $lines $after] end] eq "\r"} {
            set ending \r
        }
        foreach element $inductor {
            dict lappend inserts $after $element$ending
        }
    }
    set result {}
    set count [llength $lines]
    for {set line 0} {$line < $count} {incr line} {
        lappend result [lindex $lines $line]
        if {[dict exists $inserts $line]} {
            lappend result {*}[dict get $inserts $line]
        }
    }
    return [join $result \n]
}

# The renamed terminal of the chain's first device and the lines that join
# it back to net a.
proc crescent::spiral_edit {index record device where words_name} {
    upvar 1 $words_name words
    set name  [dict get $record name]
    set a     [string tolower [dict get $record a]]
    set piece [dict get $index pieces $device]

    set inductor_key [string tolower L$name]
    if {[dict exists $index names $inductor_key]} {
        error "crescent: spiral $name needs element L$name, which already exists in $where (line [dict get $index names $inductor_key])"
    }

    set tokens [dict get $piece element tokens]
    foreach position {1 2} {
        lassign [lindex $tokens $position] token line left right
        if {[string tolower $token] eq $a} {
            break
        }
    }

    set base "${token}_l$name"
    set node $base
    for {set suffix 1} {[dict exists $words [string tolower $node]]} {incr suffix} {
        set node "${base}_$suffix"
    }
    dict set words [string tolower $node] 1

    # An optional series resistance sits between the inductor and the chain,
    # for the part of the spiral's R that the extraction does not hold.
    set elements {}
    if {[dict exists $record resistance] && [scan [dict get $record resistance] %g] > 0} {
        set resistor_key [string tolower R${name}_rest]
        if {[dict exists $index names $resistor_key]} {
            error "crescent: spiral $name needs element R${name}_rest, which already exists in $where (line [dict get $index names $resistor_key])"
        }
        set base "${token}_m$name"
        set middle $base
        for {set suffix 1} {[dict exists $words [string tolower $middle]]} {incr suffix} {
            set middle "${base}_$suffix"
        }
        dict set words [string tolower $middle] 1
        lappend elements "L$name $token $middle [dict get $record inductance]"
        lappend elements "R${name}_rest $middle $node [dict get $record resistance]"
    } else {
        lappend elements "L$name $token $node [dict get $record inductance]"
    }

    # Shunt and overlap C of the pi model, for a netlist that does not hold
    # the winding's capacitance already (a schematic).
    foreach {key first second} [list c_a [dict get $record a] ground \
            c_b [dict get $record b] ground c_ab [dict get $record a] b] {
        if {![dict exists $record $key] || [scan [dict get $record $key] %g] <= 0} { continue }
        set element "C${name}_[string range $key 2 end]"
        if {[dict exists $index names [string tolower $element]]} {
            error "crescent: spiral $name needs element $element, which already exists in $where (line [dict get $index names [string tolower $element]])"
        }
        if {$second in {ground b}} {
            set second [dict get $record $second]
        }
        lappend elements "$element $first $second [dict get $record $key]"
    }
    return [list $line $left $right $node [dict get $piece element last] $elements]
}

proc crescent::spiral_insert_file {in out spirals} {
    if {![file isfile $in] || ![file readable $in]} {
        error "crescent: spiral netlist input $in is not a readable file"
    }
    set channel [open $in r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel

    set result [spiral_insert $text $spirals]

    set channel [open $out w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $result
    close $channel
    return $out
}

package provide crescent_netlist 0.1
