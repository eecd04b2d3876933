# =============================================================================
# route.tcl                via stacks between routing metals
# =============================================================================

namespace eval crescent {
    # routing metals from the bottom, and the via above each
    variable route_metals {li m1 m2 m3 m4 m5}
    variable route_vias   {li mcon m1 via1 m2 via2 m3 via3 m4 via4}
}

# The inset of a via area inside the two metals around it: the larger end
# enclosure of the pair, so that one box serves both.
proc crescent::route_via_inset {via} {
    switch -- $via {
        mcon { return [tech::rule m1_enc_mcon_end] }
        via1 { return [expr {max([tech::rule m1_enc_via1_end], [tech::rule m2_enc_via1_end])}] }
        via2 { return [expr {max([tech::rule m2_enc_via2_end], [tech::rule m3_enc_via2])}] }
        via3 { return [expr {max([tech::rule m3_enc_via3_end], [tech::rule m4_enc_via3])}] }
        via4 { return [tech::rule m5_enc_via4] }
    }
    error "crescent: '$via' is not a routing via"
}

# Every metal from bottom to top over the box, with a via area between each
# pair inset by its enclosure. Magic fills each via area with cuts.
proc crescent::via_stack {bottom top x1 y1 x2 y2} {
    variable route_metals
    variable route_vias
    set first [lsearch -exact $route_metals $bottom]
    set last  [lsearch -exact $route_metals $top]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "crescent: via_stack from '$bottom' to '$top' is not a climb through $route_metals"
    }
    for {set index $first} {$index <= $last} {incr index} {
        rect [lindex $route_metals $index] $x1 $y1 $x2 $y2
    }
    for {set index $first} {$index < $last} {incr index} {
        set via [dict get $route_vias [lindex $route_metals $index]]
        set inset [route_via_inset $via]
        set vx1 [snap_up [expr {$x1 + $inset}]]
        set vy1 [snap_up [expr {$y1 + $inset}]]
        set vx2 [snap [expr {$x2 - $inset}]]
        set vy2 [snap [expr {$y2 - $inset}]]
        set size [tech::rule $via]
        if {$vx2 - $vx1 < $size - 1e-9 || $vy2 - $vy1 < $size - 1e-9} {
            error "crescent: via_stack box ($x1 $y1 $x2 $y2) holds no $via of $size um"
        }
        rect $via $vx1 $vy1 $vx2 $vy2
    }
}
