# =============================================================================
# pex_cells.tcl            test layouts of the own R and C extraction
# =============================================================================
# Run in Magic batch with PEX_CELLS_OUT set to an empty folder, which
# receives one GDS a cell and the line "pex_cells: done" at the end.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]

namespace eval pexcells {
    variable spiral {turns 2 diameter 80 width 4 spacing 2}
}

# Terminal boxes of the spiral placed at the origin: the lead's far square
# (A, met5) and the underpass's far square (B, met4).
proc pexcells::ends {} {
    variable spiral
    set geometry [crescent::spiral_geometry [crescent::spiral_check $spiral]]
    set width [dict get $spiral width]
    lassign [dict get $geometry lead_a] x1 y1 x2 -
    set a [list $x1 $y1 $x2 [expr {$y1 + $width}]]
    lassign [dict get $geometry underpass] x1 y1 x2 -
    set b [list $x1 $y1 $x2 [expr {$y1 + $width}]]
    return [list $a $b $geometry]
}

# A via4 over a met4 box, as the spiral's pad is drawn.
proc pexcells::via4 {x1 y1 x2 y2} {
    crescent::rect m5 $x1 $y1 $x2 $y2
    set side [expr {min($x2 - $x1, $y2 - $y1) - 2 * [crescent::tech::rule m5_enc_via4]}]
    set side [crescent::snap [expr {$side - fmod($side, 2 * $crescent::tech::grid)}]]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    crescent::rect via4 [expr {$cx - $side / 2}] [expr {$cy - $side / 2}] \
        [expr {$cx + $side / 2}] [expr {$cy + $side / 2}]
}

proc pexcells::spiral_at {x name} {
    variable spiral
    crescent::place [crescent::spiral_name [crescent::spiral_check $spiral]] $x 0 $name
}

proc pexcells::shift {box x} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
}

proc pexcells::write {cell folder} {
    crescent::end_cell $cell
    gds write [file join $folder $cell.gds]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

proc pexcells::draw {folder} {
    set crescent::outdir $folder

    # two met3 wires 100 um long, 5 um wide and 0.3 um apart
    crescent::begin_cell pex_wires
    crescent::rect m3 0 0 100 5
    crescent::rect m3 0 5.3 100 10.3
    crescent::pin a m3 0 0 1 5
    crescent::pin c m3 0 5.3 1 10.3
    crescent::net_label a_end m3 99 0 100 5
    crescent::net_label c_end m3 99 5.3 100 10.3
    write pex_wires $folder

    # one met3 wire of 100 by 5 um between a port and a label
    crescent::begin_cell pex_wire
    crescent::rect m3 0 0 100 5
    crescent::pin a m3 0 0 1 5
    crescent::net_label z m3 99 0 100 5
    write pex_wire $folder

    # the same wire with a port at each end, two ports on one net
    crescent::begin_cell pex_ports
    crescent::rect m3 0 0 100 5
    crescent::pin a m3 0 0 1 5
    crescent::pin b m3 99 0 100 5
    write pex_ports $folder

    # MiM array of 4 by 5 units of 10 um, the shape of Cin
    set mim [crescent::mim_array_draw {rows 4 columns 5 w 10 l 10}]
    set ports [crescent::guard_ring_ports $mim]
    crescent::begin_cell pex_mim
    crescent::place $mim 0 0 xcin
    foreach port $ports {
        crescent::pin {*}$port
    }
    write pex_mim $folder

    # one spiral between ports p and q; drawing a cell loads it, so the
    # spiral is drawn before the cells that place it
    variable spiral
    crescent::spiral_draw $spiral
    lassign [ends] a b geometry
    crescent::begin_cell pex_spiral
    spiral_at 0 l1
    crescent::pin p m5 {*}$a
    crescent::pin q m4 {*}$b
    write pex_spiral $folder

    # the same terminals without the winding: lead, pad, via and underpass
    crescent::begin_cell pex_spiral_bare
    crescent::rect m5 {*}[dict get $geometry lead_a]
    crescent::rect m4 {*}[dict get $geometry underpass]
    via4 {*}[dict get $geometry pad_b]
    crescent::pin p m5 {*}$a
    crescent::pin q m4 {*}$b
    write pex_spiral_bare $folder

    # two spirals, l2 between r and s
    crescent::begin_cell pex_spiral_two
    spiral_at 0 l1
    spiral_at 120 l2
    crescent::pin p m5 {*}$a
    crescent::pin q m4 {*}$b
    crescent::pin r m5 {*}[shift $a 120]
    crescent::pin s m4 {*}[shift $b 120]
    write pex_spiral_two $folder

    # the spiral shorted by a met5 strap from its lead to its underpass
    crescent::begin_cell pex_spiral_strap
    spiral_at 0 l1
    via4 {*}$b
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    crescent::rect m5 $bx1 $by1 $ax2 $ay2
    crescent::pin p m5 {*}$a
    crescent::net_label q m4 {*}$b
    write pex_spiral_strap $folder

    # every device kind of the LNA, each on ports of its own
    set kinds [list \
        [crescent::mos_draw {device nfet_01v8 w 5 nf 8 l 0.15}] \
        [crescent::mos_draw {device pfet_01v8_lvt w 5 nf 4 l 2}] \
        [crescent::mim_array_draw {rows 2 columns 2 w 10 l 10}] \
        [crescent::xres_serpentine_draw {width 0.69 length 2.115 segments 3}] \
        [crescent::pnp_array_draw {unit 3.40}] \
    ]
    set placed {}
    foreach cell $kinds {
        lappend placed $cell [crescent::bounds $cell] [crescent::guard_ring_ports $cell]
    }
    crescent::begin_cell pex_devices
    set x 0.0
    set index 0
    foreach {cell bounds ports} $placed {
        lassign $bounds x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        crescent::place $cell $dx [expr {-$y1}] d$index
        foreach port $ports {
            lassign $port name role px1 py1 px2 py2
            # The pnp's collector taps the substrate, as the nfet's B does,
            # and two ports on one net are refused.
            set kind [expr {$index == 4 && $name eq "C" ? "net_label" : "pin"}]
            crescent::$kind d${index}_$name $role [expr {$px1 + $dx}] [expr {$py1 - $y1}] \
                [expr {$px2 + $dx}] [expr {$py2 - $y1}]
        }
        set x [expr {$x + $x2 - $x1 + 20}]
        incr index
    }
    write pex_devices $folder
}

if {[catch {
    package require crescent
    if {![info exists ::env(PEX_CELLS_OUT)]} {
        error "PEX_CELLS_OUT is not set"
    }
    pexcells::draw $::env(PEX_CELLS_OUT)
} message]} {
    puts "pex_cells: error: $message"
    exit 1
}
puts "pex_cells: done"
exit 0
