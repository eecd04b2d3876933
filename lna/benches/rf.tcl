# =============================================================================
# rf.tcl                   LNA S-parameter, noise and supply testbench
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib] [file join $root netlist]
package require crescent_netlist
source [file join $root primitives benches common.tcl]
source [file join $root lna benches common.tcl]

# wide and band sweeps as in rf.spice
namespace eval rfbench {
    variable root      $::root
    variable template  [file join $::root lna benches rf.spice]
    variable z0        50
    variable wide      {1e8    2e10     1991}
    variable band      {2.4e9  2.4835e9 168}
    variable center    2.44e9
    variable boltzmann 1.380649e-23
    variable reference 290.0
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Noise figure in dB from the input-referred noise density (V/sqrt(Hz)).
# The source is taken at the standard 290 K, while the circuit's own noise
# comes from the corner temperature.
proc rfbench::noise_figure {inoise} {
    variable boltzmann
    variable reference
    variable z0
    set source [expr {4.0 * $boltzmann * $reference * $z0}]
    return [expr {10.0 * log10(1.0 + $inoise * $inoise / $source)}]
}

# ngspice's sp noise figure refers the source to the simulation temperature
# (it scales the noise correlation matrix by 4 k T of the circuit), so it is
# converted to the 290 K source here and compared like with like. F - 1 is
# the added noise over k T of the source, hence the factor T / 290 K.
proc rfbench::refer_to_standard {nf_db temp} {
    variable reference
    set excess [expr {pow(10.0, $nf_db / 10.0) - 1.0}]
    return [expr {10.0 * log10(1.0 + $excess * ($temp + 273.15) / $reference)}]
}

# The figures of one run from its folder, as a name and value list.
proc rfbench::figures {directory log temp ramp} {
    variable wide
    variable band
    variable center

    if {![file isfile $log]} {
        error "no ngspice log $log"
    }
    benchkit::tagged $log rf_done
    lnabench::check_aborted $log
    check_log_plot $log
    benchkit::check_temperature $log $temp
    set idd [benchkit::tagged $log rf_idd]
    lnabench::check_ramp $log rf_ramp $ramp

    lassign $wide wide_start wide_stop wide_count
    lassign $band band_start band_stop band_count
    set wide_rows [lnabench::read_table [file join $directory rf_wide.txt] \
        {s11_db k delta_mag} $wide_count]
    set band_rows [lnabench::read_table [file join $directory rf_band.txt] \
        {s21_db s11_db nf_sp_db} $band_count]
    set noise_rows [lnabench::read_table [file join $directory rf_noise.txt] \
        {inoise_spectrum} $band_count]
    lnabench::check_scale $wide_rows  $wide_start $wide_stop $wide_count "the wide sweep"
    lnabench::check_scale $band_rows  $band_start $band_stop $band_count "the band sweep"
    lnabench::check_scale $noise_rows $band_start $band_stop $band_count "the noise sweep"

    set nf_rows [lmap row $noise_rows {
        list [lindex $row 0] [noise_figure [lindex $row 1]]
    }]
    set step [expr {($band_stop - $band_start) / ($band_count - 1.0)}]
    set center_index [expr {round(($center - $band_start) / $step)}]

    return [dict create \
        s21_db        [lindex [lnabench::extreme $band_rows 1 min] 0] \
        s11_db        [lindex [lnabench::extreme $band_rows 2 max] 0] \
        nf_db         [lindex [lnabench::extreme $nf_rows 1 max] 0]   \
        k_min         [lindex [lnabench::extreme $wide_rows 2 min] 0] \
        delta_max     [lindex [lnabench::extreme $wide_rows 3 max] 0] \
        idd_ma        [expr {$idd * 1e3}] \
        match_ghz     [expr {[lindex [lnabench::extreme $wide_rows 1 min] 1] / 1e9}] \
        nf_2g44_db    [lindex $nf_rows $center_index 1] \
        nf_sp_2g44_db [refer_to_standard [lindex $band_rows $center_index 3] $temp] \
    ]
}

# wrdata needs the spectral plot of the noise run current; ngspice numbers
# the noise plots by its own count, so the deck steps back one plot and the
# log must show that it landed on the spectrum.
proc rfbench::check_log_plot {log} {
    set text [benchkit::read_text $log]
    set lines [regexp -all -inline -line {^rf_noise_plot (.*)$} $text]
    if {[llength $lines] != 2 || [string trim [lindex $lines 1]] ne "Noise Spectral Density Curves"} {
        error "the noise table in $log was not written from the noise spectrum"
    }
}

# Formatted figures in the order they are printed.
proc rfbench::format_figures {values} {
    set formats {
        s21_db        %.4f
        s11_db        %.3f
        nf_db         %.4f
        k_min         %.5f
        delta_max     %.5f
        idd_ma        %.5f
        match_ghz     %.3f
        nf_2g44_db    %.4f
        nf_sp_2g44_db %.4f
    }
    set result {}
    foreach {name format} $formats {
        dict set result $name [format $format [dict get $values $name]]
    }
    return $result
}

# rf_ok comes from tools/rf_ok.py, which reads both limits from the
# project's copy of the locked table. It is given the printed lines, so it
# judges the same numbers as signoff.
proc rfbench::rf_ok {figures} {
    variable root
    set lines [join [lmap {name value} $figures {string cat "$name = $value"}] \n]
    set script [file join $root tools rf_ok.py]
    set limits [file join $root signoff lna.limits.toml]
    if {[catch {exec python3 $script --limits $limits << $lines} output]} {
        error "rf_ok step failed: [string trim $output]"
    }
    if {![regexp {^rf_ok = ([01])$} [string trim $output] -> value]} {
        error "rf_ok step printed '[string trim $output]'"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc rfbench::main {arguments} {
    variable template
    lassign [lnabench::arguments rf.tcl $arguments] cell spirals
    set header    [file normalize [benchkit::input_file SIGNOFF_HEADER]]
    set netlist   [file normalize [benchkit::input_file SIGNOFF_NETLIST]]
    set directory [file normalize [benchkit::input SIGNOFF_DIR]]
    set vdd       [benchkit::input SIGNOFF_VDD]
    set temp      [benchkit::input SIGNOFF_TEMP]
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {![lnabench::finite $value]} {
            error "$name = '$value' is not a number"
        }
    }
    file mkdir $directory

    set instance [lnabench::instance $netlist $cell]
    set dut [lnabench::prepare_netlist $netlist $cell $spirals $directory]

    set deck [file join $directory rf.sp]
    set log  [file join $directory rf.log]
    set tables {rf_wide.txt rf_band.txt rf_noise.txt}
    set values [dict create HEADER $header NETLIST $dut INSTANCE $instance VDD $vdd]
    set ramp [benchkit::run_powered $directory $template $deck $log rf_op.raw $tables \
        $values [lnabench::op_bounds $vdd]]

    set figures [format_figures [figures $directory $log $temp $ramp]]
    dict set figures rf_ok [rf_ok $figures]
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    benchkit::run rf.tcl rfbench::main $::argv
}
