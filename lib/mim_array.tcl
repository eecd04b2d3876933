# =============================================================================
# mim_array.tcl            MiM capacitor array primitive
# =============================================================================

proc crescent::mim_array_defaults {} {
    return [dict create \
        device   cap_mim_m3_1 \
        rows     3            \
        columns  3            \
        w        10.0         \
        l        10.0         \
        bus      1.0          \
        cover    25           \
    ]
}

# Design bounds. A 20 by 20 array of 30 um units is about 0.63 mm square
# and 0.73 nF, and a 10 um bus is ten times the default.
proc crescent::mim_array_maxima {} {
    return [dict create \
        rows     20   \
        columns  20   \
        bus      10.0 \
        cover    100  \
    ]
}

proc crescent::mim_array_check {parameters} {
    set parameters [params mim_array $parameters]
    set device [require_known mim_array device [dict get $parameters device] capacitors capacitor]
    set maxima [mim_array_maxima]

    # sizes
    set bus_min [expr {max([tech::rule m3_width], [tech::rule m4_width])}]
    foreach {key minimum maximum} [list \
        w   [dict get $device min] [dict get $device max] \
        l   [dict get $device min] [dict get $device max] \
        bus $bus_min               [dict get $maxima bus]] {
        set value [dict get $parameters $key]
        require_at_least mim_array $key $value $minimum
        require_at_most  mim_array $key $value $maximum
        require_on_grid  mim_array $key $value
    }

    # counts and cover in percent
    foreach key {rows columns cover} {
        set value [dict get $parameters $key]
        require_integer  mim_array $key $value
        require_at_least mim_array $key $value 1
        require_at_most  mim_array $key $value [dict get $maxima $key]
    }
    return $parameters
}

proc crescent::mim_array_name {parameters} {
    set name "crescent_mim"
    append name "_r[dict get $parameters rows]"
    append name "_c[dict get $parameters columns]"
    append name "_w[size_tag [dict get $parameters w]]"
    append name "_l[size_tag [dict get $parameters l]]"
    set defaults [mim_array_defaults]
    if {[dict get $parameters bus] != [dict get $defaults bus]} {
        append name "_b[size_tag [dict get $parameters bus]]"
    }
    if {[dict get $parameters cover] != [dict get $defaults cover]} {
        append name "_cv[dict get $parameters cover]"
    }
    if {[dict get $parameters device] ne [dict get $defaults device]} {
        append name "_[dict get $parameters device]"
    }
    return $name
}

# Reads the parameters back from a cell name, so that a testbench given only
# the cell can compute the model.
proc crescent::mim_array_parse_name {name} {
    set size {([0-9]+(?:p[0-9]+)?)}
    set pattern "^crescent_mim_r(\[0-9\]+)_c(\[0-9\]+)_w${size}_l${size}(?:_b${size})?(?:_cv(\[0-9\]+))?(?:_(\[a-z0-9_\]+))?\$"
    if {![regexp $pattern $name -> rows columns w l bus cover device]} {
        error "crescent: '$name' is not a mim_array cell name"
    }
    set overrides [list rows $rows columns $columns \
        w [string map {p .} $w] l [string map {p .} $l]]
    if {$bus ne ""} {
        lappend overrides bus [string map {p .} $bus]
    }
    if {$cover ne ""} {
        lappend overrides cover $cover
    }
    if {$device ne ""} {
        lappend overrides device $device
    }
    set parameters [mim_array_check $overrides]
    if {[mim_array_name $parameters] ne $name} {
        error "crescent: '$name' is not the canonical name of its parameters ([mim_array_name $parameters])"
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
# Unit (column i, row j) has its dielectric at x = i (w + gap), y = j (l + gap).
# The bottom plate is one met3 sheet under every unit, with a land on the west
# side for the bottom port. Each unit is contacted in a centred band that
# spans cover percent of its length, and the bands of a row are one met4 strip
# that runs east to a met4 bus outside the bottom plate.
#
# Magic's extraction adds met4 to met3 overlap and fringe C wherever met4
# lies over the dielectric, although the top plate shields it there. The band
# keeps that excess near 2 % of the kit's C for 10 um units (4.7 % at full
# cover), but the fringe of one strip still adds 5 % to a 2 um unit.

proc crescent::mim_array_geometry {parameters} {
    set rows    [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set w       [dict get $parameters w]
    set l       [dict get $parameters l]
    set bus     [dict get $parameters bus]

    set gap       [tech::rule mim_space]
    set enclosure [tech::rule m3_enc_mim]
    set inset     [tech::rule mim_enc_mimc]
    set overlap   [tech::rule m4_enc_mimc_end]

    # contact band, clamped between the dielectric's contact inset, the
    # met4.5a halos of neighbouring wide strips and one cut
    set grid    $tech::grid
    set cut     [tech::rule mimc]
    set halo    [expr {2 * [tech::rule m4_wide_halo] + [tech::rule m4_wide_space]}]
    set band    [expr {($l - 2 * $inset) * [dict get $parameters cover] / 100.0}]
    set margin  [expr {$grid * ceil(($l - $band) / 2.0 / $grid - 1e-6)}]
    set lowest  [expr {max($inset, ($halo - $gap) / 2.0 + $overlap)}]
    set highest [expr {$grid * floor(($l - $cut) / 2.0 / $grid + 1e-6)}]
    set margin  [snap_up [expr {min(max($margin, $lowest), $highest)}]]

    set pitch_x [expr {$w + $gap}]
    set pitch_y [expr {$l + $gap}]
    set core_x  [expr {$columns * $w + ($columns - 1) * $gap}]
    set core_y  [expr {$rows * $l + ($rows - 1) * $gap}]

    set plate_x1 [snap [expr {-$enclosure - $bus}]]
    set plate_x2 [snap [expr {$core_x + $enclosure}]]
    set plate_y1 [snap [expr {-$enclosure}]]
    set plate_y2 [snap [expr {$core_y + $enclosure}]]
    set land_x2  [snap [expr {-$enclosure}]]
    set bus_x2   [snap [expr {$plate_x2 + $bus}]]

    return [dict create \
        pitch_x  $pitch_x \
        pitch_y  $pitch_y \
        core_x   $core_x  \
        core_y   $core_y  \
        inset    $inset   \
        margin   $margin  \
        strip_x  [expr {$inset - $overlap}] \
        strip_y  [expr {$margin - $overlap}] \
        plate    [list $plate_x1 $plate_y1 $plate_x2 $plate_y2] \
        land     [list $plate_x1 $plate_y1 $land_x2 $plate_y2] \
        bus_box  [list $plate_x2 $plate_y1 $bus_x2 $plate_y2] \
    ]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc crescent::mim_array_draw {overrides} {
    set parameters [mim_array_check $overrides]
    set name [mim_array_name $parameters]
    if {![begin_cell $name]} {
        return $name
    }

    set device  [tech::capacitor [dict get $parameters device]]
    set rows    [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set w       [dict get $parameters w]
    set l       [dict get $parameters l]
    set geometry [mim_array_geometry $parameters]
    dict with geometry {}

    set bottom     [dict get $device bottom]
    set top        [dict get $device top]
    set dielectric [dict get $device dielectric]
    set via        [dict get $device contact]

    # shared bottom plate
    rect $bottom {*}$plate

    # units: dielectric and one contact band each
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            rect $dielectric $x $y [expr {$x + $w}] [expr {$y + $l}]
            rect $via [expr {$x + $inset}] [expr {$y + $margin}] \
                [expr {$x + $w - $inset}] [expr {$y + $l - $margin}]
        }
    }

    # One met4 strip for each row, as wide as its contact band, because a
    # narrow strap between wide plates leaves notches that fail met4.5a.
    set bus_x2 [lindex $bus_box 2]
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$j * $pitch_y}]
        rect $top $strip_x [expr {$y + $strip_y}] $bus_x2 [expr {$y + $l - $strip_y}]
    }
    rect $top {*}$bus_box

    # ports, top plate first
    pin top $top {*}$bus_box
    pin bottom $bottom {*}$land

    return [end_cell $name]
}
