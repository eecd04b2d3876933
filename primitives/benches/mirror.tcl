# =============================================================================
# mirror.tcl               cascode current mirror ratio testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require crescent
source [file join $root primitives benches common.tcl]

namespace eval mirrorbench {
    # input current per square (w nf / l) of M1, by device
    variable density [dict create \
        nfet_01v8  5.0e-6  \
        pfet_01v8  1.25e-6 \
    ]

    # Vds at which the bias puts M1 and M2
    variable lift 0.3
}

# -----------------------------------------------------------------------------
# Bench conditions
# -----------------------------------------------------------------------------

proc mirrorbench::input_current {parameters} {
    variable density
    set device [dict get $parameters device]
    if {![dict exists $density $device]} {
        error "no input current density for device $device"
    }
    return [expr {[dict get $density $device] * [dict get $parameters nf]
        * [dict get $parameters w] / [dict get $parameters l]}]
}

# -----------------------------------------------------------------------------
# Mirror devices in the netlist
# -----------------------------------------------------------------------------

# Base name of a net, without the __ suffix that resistance extraction adds
# to the pieces of a net.
proc mirrorbench::net {node} {
    return [regsub {__.*$} $node ""]
}

# Kit transistors of a cell, grouped into M1 to M4 by their connections. M1
# and M2 have the gate on IN and one terminal on S, and M3 and M4 the gate on
# VC. M3 joins IN to the other terminal of M1, and M4 joins OUT to that of
# M2. Dummies, with the gate on B, are left out.
proc mirrorbench::mirror_devices {netlist cell model} {
    set mirror  {}
    set cascode {}
    foreach words [benchkit::subckt_lines $netlist $cell] {
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first ni {x m} || [llength $words] < 6 || [lindex $words 5] ne $model} {
            continue
        }
        lassign $words name drain gate source
        set terminals [list [net $drain] [net $source]]
        switch -- [net $gate] {
            IN { lappend mirror  [list [string tolower $name] $terminals] }
            VC { lappend cascode [list [string tolower $name] $terminals] }
        }
    }

    set inner [dict create]
    foreach device $mirror {
        lassign $device name terminals
        if {[lsearch -exact $terminals S] < 0} {
            error "$cell: mirror device $name has no terminal on S ($terminals)"
        }
        dict set inner $name [lindex [lsearch -inline -all -not -exact $terminals S] 0]
    }

    set groups [dict create m1 {} m2 {} m3 {} m4 {}]
    set reference {}
    set output {}
    foreach device $cascode {
        lassign $device name terminals
        if {[lsearch -exact $terminals IN] >= 0} {
            dict lappend groups m3 $name
            lappend reference [lsearch -inline -not -exact $terminals IN]
        } elseif {[lsearch -exact $terminals OUT] >= 0} {
            dict lappend groups m4 $name
            lappend output [lsearch -inline -not -exact $terminals OUT]
        } else {
            error "$cell: cascode device $name reaches neither IN nor OUT ($terminals)"
        }
    }
    dict for {name node} $inner {
        if {$node in $reference} {
            dict lappend groups m1 $name
        } elseif {$node in $output} {
            dict lappend groups m2 $name
        } else {
            error "$cell: mirror device $name drives no cascode ($node)"
        }
    }
    dict for {group names} $groups {
        if {[llength $names] == 0} {
            error "$cell: no $group device of model $model in $netlist"
        }
    }
    return $groups
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# Each cell has its own input source, bias and output source, so that all
# cells run in one operating point. For the nfet mirror S and B are at ground
# and IN is fed from the supply; the pfet mirror is the same turned over. OUT
# is held at half the supply.
#
# VC comes from a diode-connected copy of one M3 unit that carries the input
# current with its source lifted by a fixed voltage above S. M3 runs at the
# same current and body bias, so M1's drain sits at that lift at every corner
# and supply.
proc mirrorbench::write_deck {path header netlist vdd cells} {
    variable lift
    set channel [open $path w]
    puts $channel "* cascode current mirror ratio testbench"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ""
    puts $channel "vsupply vdd 0 dc $vdd"
    set index 0
    foreach setup $cells {
        set parameters [dict get $setup parameters]
        set model [dict get [crescent::tech::device [dict get $parameters device]] model]
        set iin   [dict get $setup iin]
        if {[dict get [crescent::tech::device [dict get $parameters device]] polarity] eq "n"} {
            set rail 0
            set feed "vdd in$index"
            set bias "vdd vc$index"
            set raise "lift$index 0"
        } else {
            set rail vdd
            set feed "in$index 0"
            set bias "vc$index 0"
            set raise "vdd lift$index"
        }
        puts $channel "xdut$index in$index out$index vc$index $rail $rail [dict get $setup cell]"
        puts $channel "iin$index $feed dc $iin"
        puts $channel "ibias$index $bias dc $iin"
        puts $channel "vlift$index $raise dc $lift"
        puts $channel "xbias$index vc$index vc$index lift$index $rail $model\
            w=[dict get $parameters w] l=[dict get $parameters lc] m=[dict get $parameters nf]"
        puts $channel "vout$index out$index 0 dc [expr {$vdd / 2.0}]"
        incr index
    }
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    set index 0
    foreach setup $cells {
        puts $channel "let iout$index = i(vout$index)"
        puts $channel "echo \"mirror${index}_iout \$&iout$index\""
        set model [dict get [crescent::tech::device [dict get $setup parameters device]] model]
        foreach name [concat {*}[dict values [dict get $setup devices]]] {
            foreach quantity {vds vdsat} {
                puts $channel "let $quantity$index = @m.xdut$index.$name.m$model\[$quantity\]"
                puts $channel "echo \"mirror${index}_${quantity}_$name \$&$quantity$index\""
            }
        }
        incr index
    }
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Output current in A, positive when the mirror carries it the way it should:
# an nfet mirror sinks it from the output source, a pfet mirror sources it.
proc mirrorbench::output_current {log index device} {
    set current [benchkit::tagged $log mirror${index}_iout]
    if {[dict get [crescent::tech::device $device] polarity] eq "n"} {
        set current [expr {-$current}]
    }
    return $current
}

proc mirrorbench::ratio_error {iout ratio iin} {
    return [expr {100.0 * ($iout / ($ratio * $iin) - 1.0)}]
}

# Least |Vds| - |Vdsat| in V over the fingers of each device group.
proc mirrorbench::margins {log index devices} {
    set result [dict create]
    dict for {group names} $devices {
        set least {}
        foreach name $names {
            set vds   [benchkit::tagged $log mirror${index}_vds_$name]
            set vdsat [benchkit::tagged $log mirror${index}_vdsat_$name]
            set margin [expr {abs($vds) - abs($vdsat)}]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
        dict set result $group $least
    }
    return $result
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc mirrorbench::main {cells} {
    if {[llength $cells] == 0} {
        error "usage: tclsh mirror.tcl CELL ..."
    }
    set header    [benchkit::input_file SIGNOFF_HEADER]
    set netlist   [benchkit::input_file SIGNOFF_NETLIST]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set vdd       [benchkit::input SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD = '$vdd' is not a positive number"
    }
    file mkdir $directory

    set setups {}
    foreach cell $cells {
        set parameters [crescent::cascode_mirror_parse_name $cell]
        set ports [benchkit::ports $netlist $cell]
        if {$ports ne {IN OUT VC S B}} {
            error "$cell has ports '$ports' in $netlist, expected IN OUT VC S B"
        }
        set model [dict get [crescent::tech::device [dict get $parameters device]] model]
        lappend setups [dict create \
            cell       $cell \
            parameters $parameters \
            iin        [input_current $parameters] \
            devices    [mirror_devices $netlist $cell $model] \
        ]
    }

    set deck [file join $directory mirror.sp]
    set log  [file join $directory mirror.log]
    file delete $log
    write_deck $deck [file normalize $header] [file normalize $netlist] $vdd $setups
    benchkit::ngspice $directory $deck $log

    set index 0
    foreach setup $setups {
        set parameters [dict get $setup parameters]
        set iin  [dict get $setup iin]
        set iout [output_current $log $index [dict get $parameters device]]
        set margins [margins $log $index [dict get $setup devices]]
        puts [format "ratio_err_pct = %.4f" [ratio_error $iout [dict get $parameters ratio] $iin]]
        puts [format "iin_ua = %.5f"  [expr {$iin * 1e6}]]
        puts [format "iout_ua = %.5f" [expr {$iout * 1e6}]]
        foreach group {m1 m2 m3 m4} {
            puts [format "${group}_margin_mv = %.2f" [expr {[dict get $margins $group] * 1e3}]]
        }
        incr index
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mirrorbench::main $::argv} message]} {
        puts stderr "mirror.tcl: $message"
        exit 1
    }
    exit 0
}
