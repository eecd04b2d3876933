# =============================================================================
# spiral_table.tcl         spiral model tables for the datasheet
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib] [file join $root models]
package require crescent
package require crescent_models

set cells {
    {turns 2 diameter 160 width 10 spacing 2}
    {turns 3 diameter 250 width 10 spacing 2}
    {turns 4 diameter 230 width 8  spacing 2}
}

proc cell_name {parameters} {
    return [crescent::spiral_name [crescent::spiral_check $parameters]]
}

# typical figures
puts "| cell | L (nH) | R winding (ohm) | R rm5 part (ohm) | R underpass (ohm) | R via4 (ohm) | R total (ohm) | C shunt (fF) | C overlap (fF) | SRF (GHz) | Q at 2.44 GHz |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach parameters $cells {
    set model [crescent::spiral_model $parameters]
    dict with model {}
    puts [format "| `%s` | %.3f | %.3f | %.3f | %.3f | %.4f | %.3f | %.1f | %.1f | %.1f | %.1f |" \
        [cell_name $parameters] [expr {$l * 1e9}] $r_winding $r_rm5 $r_underpass $r_via $r_series \
        [expr {$c_shunt * 1e15}] [expr {$c_overlap * 1e15}] [expr {$srf * 1e-9}] $q]
}
puts ""

# series R over res corner and temperature
set points {{tt -40} {tt 27} {tt 85} {hh 27} {hh 85} {ll -40} {ll 27}}
puts "| cell | [join [lmap point $points {format "%s, %s degC" {*}$point}] { | }] |"
puts "|---|[string repeat ---| [llength $points]]"
foreach parameters $cells {
    set row {}
    foreach point $points {
        lassign $point section temp
        lappend row [format %.3f [dict get [crescent::spiral_model $parameters $temp $section] r_series]]
    }
    puts "| `[cell_name $parameters]` | [join $row { | }] |"
}
