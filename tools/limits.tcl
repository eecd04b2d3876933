# =============================================================================
# limits.tcl               reads one row of a locked limits file
# =============================================================================

namespace eval limits {}

# Returns the min and max of the [[spec]] row NAME as a dict. The reader
# takes the plain subset that the locked files use and fails on any line of
# a row that it cannot read or any key that a row gives twice, so a garbled
# file never yields a limit.
proc limits::row {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable limits file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    set current {}
    set inside 0
    set number {^-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string match {\[*} $line]} {
            if {$inside && [dict exists $current name] && [dict get $current name] eq $name} {
                if {$found ne ""} {
                    error "$path has two rows named $name"
                }
                set found $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside} { continue }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {$key eq "name"} {
            if {![regexp {^"([^"]*)"$} $value -> value]} {
                error "$path: cannot read the name in '$line'"
            }
        } elseif {$key in {min max}} {
            if {![regexp $number $value]} {
                error "$path: $key in '$line' is not a number"
            }
        }
        if {[dict exists $current $key]} {
            error "$path: a \[\[spec\]\] row holds $key twice ('$line')"
        }
        dict set current $key $value
    }
    if {$found eq ""} {
        error "$path has no row named $name"
    }
    set result {}
    foreach key {min max} {
        if {[dict exists $found $key]} {
            dict set result $key [dict get $found $key]
        }
    }
    if {[dict size $result] == 0} {
        error "row $name of $path has neither min nor max"
    }
    return $result
}

# The value of a list that lies furthest outside (or least inside) the
# bounds, and whether every value is inside.
proc limits::judge {values bounds} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst {}
    set worst_margin {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
        set margin Inf
        if {[dict exists $bounds min]} {
            set margin [expr {min($margin, $value - [dict get $bounds min])}]
        }
        if {[dict exists $bounds max]} {
            set margin [expr {min($margin, [dict get $bounds max] - $value)}]
        }
        if {$worst_margin eq "" || $margin < $worst_margin} {
            set worst $value
            set worst_margin $margin
        }
    }
    return [dict create worst $worst pass [expr {$worst_margin >= 0}]]
}
