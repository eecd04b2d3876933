# =============================================================================
# sizes.tcl                LNA sizes from sizing.out and the netlists
# =============================================================================

namespace eval lnasizes {}

proc lnasizes::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "lnasizes: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc lnasizes::number {text what} {
    if {![string is double -strict $text] || $text != $text || abs($text) > 1e300} {
        error "lnasizes: $what = '$text' is not a finite number"
    }
    return $text
}

# -----------------------------------------------------------------------------
# sizing.out
# -----------------------------------------------------------------------------
# Returns a dict with the "key = value" lines under values, and the spiral,
# spiral_shape, spiral_r and mim lines under spirals and mims by name.

proc lnasizes::sizing {path} {
    set values  [dict create]
    set spirals [dict create]
    set mims    [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        switch -- [lindex $words 0] {
            spiral {
                if {[llength $words] != 5} { error "lnasizes: $where is not 'spiral NAME A B L'" }
                lassign $words - name a b inductance
                dict set spirals $name nets [list $a $b]
                dict set spirals $name inductance [number $inductance "$where inductance"]
            }
            spiral_shape {
                if {[llength $words] != 12} { error "lnasizes: $where is not a spiral shape with its lead" }
                set name [lindex $words 1]
                foreach {key value} [lrange $words 2 end] {
                    if {$key ni {turns diameter width spacing lead}} {
                        error "lnasizes: $where has an unknown spiral key '$key'"
                    }
                    dict set spirals $name shape $key [number $value "$where $key"]
                }
            }
            spiral_r {
                if {[llength $words] != 10} { error "lnasizes: $where is not a spiral resistance" }
                set name [lindex $words 1]
                foreach {key value} [lrange $words 2 end] {
                    dict set spirals $name r_$key [number $value "$where $key"]
                }
            }
            mim {
                if {[llength $words] != 7} { error "lnasizes: $where is not 'mim NAME ROWS COLUMNS W L C'" }
                lassign $words - name rows columns w l value
                foreach key {rows columns} {
                    if {![string is integer -strict [set $key]]} {
                        error "lnasizes: $where $key = '[set $key]' is not an integer"
                    }
                }
                dict set mims $name [dict create rows $rows columns $columns \
                    w [number $w "$where w"] l [number $l "$where l"] value [number $value "$where value"]]
            }
            fault_s11 - share_scan {}
            default {
                if {[llength $words] == 3 && [lindex $words 1] eq "="} {
                    dict set values [lindex $words 0] [number [lindex $words 2] "$where [lindex $words 0]"]
                } else {
                    error "lnasizes: $where is not understood: [string trim $line]"
                }
            }
        }
    }
    foreach name {ls lg ld} {
        foreach key {nets shape} {
            if {![dict exists $spirals $name $key]} {
                error "lnasizes: $path has no spiral $name $key"
            }
        }
    }
    foreach name {cadd cout cin} {
        if {![dict exists $mims $name]} {
            error "lnasizes: $path has no mim $name"
        }
    }
    foreach key {m1_fingers m1_finger_um m1_length_um} {
        if {![dict exists $values $key]} {
            error "lnasizes: $path has no $key"
        }
    }
    return [dict create values $values spirals $spirals mims $mims]
}

# -----------------------------------------------------------------------------
# SPICE netlists
# -----------------------------------------------------------------------------
# The instances of one subcircuit: name, nets, model and parameters, with
# {name} references resolved from the file's .param lines. Only the plain
# forms that the LNA's files use are read; anything else is an error.

proc lnasizes::spice_lines {path} {
    set lines {}
    foreach line [split [string map {\r ""} [read_text $path]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set comment [string first ";" $line]
        if {$comment >= 0} {
            set line [string trim [string range $line 0 [expr {$comment - 1}]]]
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "lnasizes: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc lnasizes::subckt {path name} {
    set lines [spice_lines $path]
    set parameters [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            dict set parameters [string tolower $key] [number $value "$path .param $key"]
        }
    }

    set inside 0
    set found 0
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $name]}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index [lindex $words 0] 0] eq "."} {
            continue
        }
        set nets {}
        set settings [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                if {[regexp {^\{(\w+)\}$} $value -> reference]} {
                    if {![dict exists $parameters $reference]} {
                        error "lnasizes: $path instance [lindex $words 0] uses an unknown parameter '$reference'"
                    }
                    set value [dict get $parameters $reference]
                }
                dict set settings $key [number $value "$path instance [lindex $words 0] $key"]
            } elseif {[dict size $settings]} {
                error "lnasizes: $path instance [lindex $words 0] has '$word' after its parameters"
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend instances [dict create name [lindex $words 0] nets $nets model $model settings $settings]
    }
    if {!$found} {
        error "lnasizes: $path has no subcircuit $name"
    }
    return [dict create ports $ports instances $instances]
}

# One instance by name, or an error.
proc lnasizes::instance {circuit name} {
    foreach instance [dict get $circuit instances] {
        if {[dict get $instance name] eq $name} {
            return $instance
        }
    }
    error "lnasizes: no instance $name"
}

proc lnasizes::setting {instance key {default ""}} {
    if {[dict exists $instance settings $key]} {
        return [dict get $instance settings $key]
    }
    if {$default ne ""} {
        return $default
    }
    error "lnasizes: instance [dict get $instance name] has no $key"
}

# -----------------------------------------------------------------------------
# Primitive parameters of kit devices
# -----------------------------------------------------------------------------

# mos parameters of a transistor line: one row of m fingers.
proc lnasizes::mos {instance} {
    if {![regexp {^sky130_fd_pr__(nfet_01v8|pfet_01v8|pfet_01v8_lvt)$} [dict get $instance model] -> device]} {
        error "lnasizes: instance [dict get $instance name] ([dict get $instance model]) is not a transistor that mos draws"
    }
    set fingers [setting $instance m 1]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "lnasizes: instance [dict get $instance name] has m = $fingers, not a finger count"
    }
    return [dict create device $device w [setting $instance w] l [setting $instance l] nf $fingers]
}

# MiM units: count and unit size.
proc lnasizes::mim {instance} {
    if {[dict get $instance model] ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "lnasizes: instance [dict get $instance name] is not a cap_mim_m3_1"
    }
    set units [setting $instance m 1]
    if {![string is integer -strict $units] || $units < 1} {
        error "lnasizes: instance [dict get $instance name] has m = $units, not a unit count"
    }
    return [dict create units $units w [setting $instance w] l [setting $instance l]]
}

# The res_xhigh_po chains of a circuit: resistors joined through nets that
# touch nothing else are one serpentine. Each chain is a dict of its end nets,
# kit width, segment length, segment count and instance names.
proc lnasizes::serpentines {circuit} {
    set resistors {}
    set uses [dict create]
    foreach instance [dict get $circuit instances] {
        foreach net [lrange [dict get $instance nets] 0 1] {
            dict incr uses $net
        }
        if {[regexp {^sky130_fd_pr__res_xhigh_po_(\d+p\d+)$} [dict get $instance model] -> width]} {
            lappend resistors $instance
        } else {
            foreach net [lrange [dict get $instance nets] 2 end] {
                dict incr uses $net
            }
        }
    }
    foreach port [dict get $circuit ports] {
        dict incr uses $port
    }

    set chains {}
    set left $resistors
    while {[llength $left]} {
        set chain [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            lassign [dict get [lindex $chain 0] nets] head
            lassign [dict get [lindex $chain end] nets] - tail
            foreach candidate $left {
                lassign [dict get $candidate nets] a b
                if {$a eq $tail && [dict get $uses $tail] == 2} {
                    lappend chain $candidate
                } elseif {$b eq $head && [dict get $uses $head] == 2} {
                    set chain [linsert $chain 0 $candidate]
                } else {
                    continue
                }
                set left [lsearch -all -inline -not -exact $left $candidate]
                set grown 1
                break
            }
        }
        set widths [lsort -unique [lmap item $chain {regsub {^sky130_fd_pr__res_xhigh_po_} [dict get $item model] ""}]]
        set lengths [lsort -unique -real [lmap item $chain {setting $item l}]]
        if {[llength $widths] != 1 || [llength $lengths] != 1} {
            error "lnasizes: the resistor chain [lmap item $chain {dict get $item name}] mixes segment sizes"
        }
        lappend chains [dict create \
            ends [list [lindex [dict get [lindex $chain 0] nets] 0] \
                [lindex [dict get [lindex $chain end] nets] 1]] \
            width [string map {p .} [lindex $widths 0]] \
            length [lindex $lengths 0] \
            segments [llength $chain] \
            names [lmap item $chain {dict get $item name}]]
    }
    return $chains
}
