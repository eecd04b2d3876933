# =============================================================================
# lna_benches.test         LNA rf and iip3 testbenches on known circuits
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require crescent

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
set benches [dict create \
    rf   [file join $root lna benches rf.tcl] \
    iip3 [file join $root lna benches iip3.tcl] \
]
foreach bench [dict values $benches] {
    source $bench
}

# scratch folder outside the repository
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set headers [dict create \
    empty [write_file [file join $scratch empty.spice] ""] \
    cold  [write_file [file join $scratch cold.spice] ".temp 16.85\n"] \
    room  [write_file [file join $scratch room.spice] ".temp 27\n"] \
    hot   [write_file [file join $scratch hot.spice] ".temp 85\n"] \
    kit   [write_file [file join $scratch kit.spice] [join [list \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".temp 27" ""] \n]] \
]

# -----------------------------------------------------------------------------
# Running a bench as signoff does
# -----------------------------------------------------------------------------

# Returns the exit status, stdout, stderr and the figures read from stdout.
# A stdout line that is not a figure is reported as an error figure.
proc run_bench {bench cell netlist header {temp 27} {extra {}} {vdd 1.8}} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP
        SIGNOFF_CORNER SIGNOFF_SEED}
    set saved [array get ::env]
    set directory [file join $::scratch run [incr ::run_count]]
    array set ::env [list \
        SIGNOFF_HEADER  [dict get $::headers $header] \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     $directory \
        SIGNOFF_VDD     $vdd \
        SIGNOFF_TEMP    $temp \
        SIGNOFF_CORNER  tt \
        SIGNOFF_SEED    1 \
    ]
    set errors [file join $::scratch errors.txt]
    set status [catch {
        exec [info nameofexecutable] [dict get $::benches $bench] $cell {*}$extra 2> $errors
    } output]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    set stderr [string trim [benchkit::read_text $errors]]
    regsub {\n?child process exited abnormally$} $output "" output

    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {$line eq ""} { continue }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures unparsed $line
            continue
        }
        dict set figures $name $value
    }
    return [dict create status $status stdout $output stderr $stderr \
        figures $figures directory $directory]
}

# Runs a bench once per case and keeps the result for the tests below.
proc result {bench cell netlist {header empty} {temp 27}} {
    set key [list $bench $cell $netlist $header $temp]
    if {![info exists ::results($key)]} {
        set ::results($key) [run_bench $bench $cell [case $netlist] $header $temp]
    }
    return $::results($key)
}

proc figure {result name} {
    if {[dict get $result status] != 0} {
        error "bench failed: [dict get $result stderr]"
    }
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Expected figures of resistive and reactive two-ports
# -----------------------------------------------------------------------------
# Complex numbers are {real imaginary} pairs.

proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Z matrix {z11 z12 z21 z22} of a pi of resistors (shunt in, series, shunt
# out), from its Y matrix.
proc pi_z {shunt_in series shunt_out} {
    set y11 [expr {1.0 / $shunt_in + 1.0 / $series}]
    set y22 [expr {1.0 / $shunt_out + 1.0 / $series}]
    set y12 [expr {-1.0 / $series}]
    set det [expr {$y11 * $y22 - $y12 * $y12}]
    return [list [list [expr {$y22 / $det}] 0] [list [expr {-$y12 / $det}] 0] \
        [list [expr {-$y12 / $det}] 0] [list [expr {$y11 / $det}] 0]]
}

# S = (Z - z0) (Z + z0)^-1 for a 50 ohm reference.
proc s_from_z {z} {
    lassign $z z11 z12 z21 z22
    set z0 {50 0}
    set a11 [cadd $z11 $z0]
    set a22 [cadd $z22 $z0]
    set det [csub [cmul $a11 $a22] [cmul $z12 $z21]]
    set i11 [cdiv $a22 $det]
    set i12 [cdiv [csub {0 0} $z12] $det]
    set i21 [cdiv [csub {0 0} $z21] $det]
    set i22 [cdiv $a11 $det]
    set b11 [csub $z11 $z0]
    set b22 [csub $z22 $z0]
    return [list \
        [cadd [cmul $b11 $i11] [cmul $z12 $i21]] \
        [cadd [cmul $b11 $i12] [cmul $z12 $i22]] \
        [cadd [cmul $z21 $i11] [cmul $b22 $i21]] \
        [cadd [cmul $z21 $i12] [cmul $b22 $i22]] \
    ]
}

# Figures of a passive two-port at temp degC. At 290 K its noise factor is
# the inverse of its available gain from a 50 ohm source,
# |S21|^2 / (1 - |S22|^2), and F - 1 scales with its temperature over 290 K.
proc passive_figures {s {temp 16.85}} {
    lassign $s s11 s12 s21 s22
    set delta [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set k [expr {(1 - [cabs $s11]**2 - [cabs $s22]**2 + $delta**2)
        / (2 * [cabs [cmul $s12 $s21]])}]
    return [dict create \
        s21_db [expr {20 * log10([cabs $s21])}] \
        s11_db [expr {20 * log10([cabs $s11])}] \
        nf_db  [expr {10 * log10(1 + ((1 - [cabs $s22]**2) / [cabs $s21]**2 - 1)
            * ($temp + 273.15) / 290.0)}] \
        k      $k \
        delta  $delta \
    ]
}

# The pad of lna_pad.spice, and the same behind the series L-C of
# lna_pad_tuned at frequency f.
set pad_z [pi_z 150 37.4 150]
set pad [passive_figures [s_from_z $pad_z]]

proc tuned_figures {frequency {temp 16.85}} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set reactance [expr {$omega * 100e-9 - 1.0 / ($omega * 42.54618367e-15)}]
    set z $::pad_z
    lset z 0 [cadd [lindex $z 0] [list 0 $reactance]]
    return [passive_figures [s_from_z $z] $temp]
}

# K of the pad with a conductance g across rfin. Y12 is real, so
# K = (2 Re(Y11) Re(Y22) - Y12^2) / Y12^2.
proc negative_k {resistance} {
    set g22 [expr {1.0 / 150 + 1.0 / 37.4}]
    set g11 [expr {$g22 - 1.0 / $resistance}]
    set y12 [expr {1.0 / 37.4}]
    return [expr {(2 * $g11 * $g22 - $y12 * $y12) / ($y12 * $y12)}]
}

# -----------------------------------------------------------------------------
# rf on the 6 dB pad
# -----------------------------------------------------------------------------
# The noise figure takes the source at 290 K, so the pad reads exactly its
# loss only at 16.85 degC. The 37.4 ohm arm gives S21 = -6.0129 dB and
# K = 2.1217 against the 2.125 of an exact 6.02 dB pad. At 27 degC an exact
# pad reads 10 log10(1 + 3 x 300.15 / 290) = 6.13 dB and this one 6.1253 dB.

set pad_run {rf lna_pad lna_pad.spice cold 16.85}

test lna-rf-pad-1 {the pad gives S21 = -6.0 dB} -body {
    set value [figure [result {*}$pad_run] s21_db]
    list [near $value -6.0 0.05] [near $value [dict get $pad s21_db] 0.001]
} -result {1 1}

test lna-rf-pad-2 {the pad at 16.85 degC gives NF = 6.0 dB} -body {
    set value [figure [result {*}$pad_run] nf_db]
    list [near $value 6.0 0.05] [near $value [dict get $pad nf_db] 0.001]
} -result {1 1}

test lna-rf-pad-3 {the pad gives K = 2.125 within 1 %} -body {
    set value [figure [result {*}$pad_run] k_min]
    list [near $value 2.125 0.02125] [near $value [dict get $pad k] 1e-4]
} -result {1 1}

test lna-rf-pad-4 {the pad's S11 is very low and as computed} -body {
    set value [figure [result {*}$pad_run] s11_db]
    list [expr {$value < -60}] [near $value [dict get $pad s11_db] 0.01]
} -result {1 1}

test lna-rf-pad-5 {the pad's |S11 S22 - S12 S21| is as computed} -body {
    near [figure [result {*}$pad_run] delta_max] [dict get $pad delta] 1e-4
} -result 1

test lna-rf-pad-6 {the supply current is VDD / 1.8 kohm} -body {
    near [figure [result {*}$pad_run] idd_ma] [expr {1.8 / 1.8}] 1e-4
} -result 1

test lna-rf-pad-7 {ngspice's sp noise figure equals the bench's on the pad} -body {
    set run [result {*}$pad_run]
    near [figure $run nf_sp_2g44_db] [figure $run nf_2g44_db] 0.001
} -result 1

test lna-rf-pad-8 {the pad misses s21, so rf_ok is 0} -body {
    figure [result {*}$pad_run] rf_ok
} -result 0

test lna-rf-pad-9 {stdout holds exactly the ten figures} -body {
    set run [result {*}$pad_run]
    lsort [dict keys [dict get $run figures]]
} -result [lsort {s21_db s11_db nf_db k_min delta_max idd_ma match_ghz
    nf_2g44_db nf_sp_2g44_db rf_ok}]

test lna-rf-pad-10 {the pad at 27 degC gives NF = 6.13 dB} -body {
    set value [figure [result rf lna_pad lna_pad.spice room 27] nf_db]
    set exact [expr {10 * log10(1 + 3 * 300.15 / 290)}]
    list [format %.2f $exact] [near $value $exact 0.01] \
        [near $value [dict get [passive_figures [s_from_z $pad_z] 27] nf_db] 0.001]
} -result {6.13 1 1}

test lna-rf-pad-11 {the pad at 85 degC gives NF as computed} -body {
    set value [figure [result rf lna_pad lna_pad.spice hot 85] nf_db]
    near $value [dict get [passive_figures [s_from_z $pad_z] 85] nf_db] 0.001
} -result 1

test lna-rf-pad-12 {the sp noise figure, converted to 290 K, equals the bench's at 27 and 85 degC} -body {
    lmap {header temp} {room 27 hot 85} {
        set run [result rf lna_pad lna_pad.spice $header $temp]
        near [figure $run nf_sp_2g44_db] [figure $run nf_2g44_db] 0.001
    }
} -result {1 1}

test lna-rf-pad-13 {a header temperature other than SIGNOFF_TEMP fails} -body {
    set run [result rf lna_pad lna_pad.spice hot 27]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*ngspice ran at 85* signoff asked for 27*" [dict get $run stderr]]
} -result {1 {} 1}

test lna-rf-reference-1 {the conversion of the sp noise figure is none at 290 K} -body {
    list [format %.6f [rfbench::refer_to_standard 6.0 16.85]] \
        [format %.4f [rfbench::refer_to_standard [expr {10 * log10(4)}] 27]]
} -result {6.000000 6.1331}

test lna-rf-reference-2 {the bench's noise figure takes the source at 290 K} -body {
    set inoise [expr {sqrt(4 * 1.380649e-23 * 290.0 * 50)}]
    format %.4f [rfbench::noise_figure $inoise]
} -result 3.0103

# -----------------------------------------------------------------------------
# rf band edges and match
# -----------------------------------------------------------------------------
# Behind the series L-C tuned to 2.44 GHz the pad is worst at 2.4835 GHz,
# the band edge further from 2.44 GHz. Its S21 there is 0.15 dB below that at
# 2.480 GHz, so a sweep that missed the edge would fail. It runs at
# 16.85 degC, where its noise figure is its loss.

test lna-rf-tuned-1 {S21, S11 and NF are the worst, at the upper band edge} -body {
    set run [result rf lna_pad_tuned lna_pad.spice cold 16.85]
    set edge [tuned_figures 2.4835e9]
    list \
        [near [figure $run s21_db] [dict get $edge s21_db] 0.001] \
        [near [figure $run s11_db] [dict get $edge s11_db] 0.002] \
        [near [figure $run nf_db]  [dict get $edge nf_db]  0.001] \
        [expr {[dict get $edge s21_db] < [dict get [tuned_figures 2.480e9] s21_db] - 0.1}]
} -result {1 1 1 1}

test lna-rf-tuned-2 {the match lies at the L-C resonance} -body {
    figure [result rf lna_pad_tuned lna_pad.spice cold 16.85] match_ghz
} -result 2.440

# -----------------------------------------------------------------------------
# rf stability
# -----------------------------------------------------------------------------

test lna-rf-stability-1 {a negative resistance of 82 ohm at 5 GHz gives K just under 1} -body {
    set value [figure [result rf lna_unstable lna_negative.spice] k_min]
    list [expr {$value < 1}] [near $value [negative_k 82] 1e-4] [format %.4f [negative_k 82]]
} -result {1 1 0.9820}

test lna-rf-stability-2 {84.5 ohm gives K just over 1} -body {
    set value [figure [result rf lna_stable lna_negative.spice] k_min]
    list [expr {$value > 1}] [near $value [negative_k 84.5] 1e-4] [format %.4f [negative_k 84.5]]
} -result {1 1 1.0157}

# -----------------------------------------------------------------------------
# rf_ok
# -----------------------------------------------------------------------------

test lna-rf-ok-1 {an amplifier that meets s21 and nf gives rf_ok = 1} -body {
    set run [result rf lna_amp lna_amp.spice]
    list [expr {[figure $run s21_db] >= 10}] [expr {[figure $run nf_db] <= 5}] \
        [figure $run rf_ok]
} -result {1 1 1}

test lna-rf-ok-2 {the rf_ok step judges the printed figures} -body {
    list [rfbench::rf_ok {s21_db 10.0000 nf_db 5.0000}] \
        [rfbench::rf_ok {s21_db 9.9999 nf_db 4.0000}] \
        [rfbench::rf_ok {s21_db 12.0000 nf_db 5.0001}]
} -result {1 0 0}

test lna-rf-ok-3 {a missing nf_db fails the rf_ok step} -body {
    rfbench::rf_ok {s21_db 12.0000}
} -returnCodes error -match glob -result {*rf_ok step failed*nf_db is missing*}

test lna-rf-ok-4 {a line that is no figure of the bench fails the rf_ok step} -body {
    rfbench::rf_ok {s21_db 12.0000 nf_db 4.0000 foo bar}
} -returnCodes error -match glob -result {*rf_ok step failed*names no figure of the rf bench: 'foo = bar'*}

# -----------------------------------------------------------------------------
# rf with the kit's models
# -----------------------------------------------------------------------------
# ngspice 45's sp noise leaves out flicker noise, which the own NF counts,
# so the own NF is the higher. On this small device the difference at
# 2.44 GHz is about 0.3 dB.

test lna-rf-kit-1 {a kit nfet stand-in runs, and its NF is at or above the sp NF} -body {
    set run [result rf lna_kit_cs lna_kit_cs.spice kit]
    set difference [expr {[figure $run nf_2g44_db] - [figure $run nf_sp_2g44_db]}]
    list [expr {$difference >= 0 && $difference < 0.5}] [expr {[figure $run idd_ma] > 0}]
} -result {1 1}

# -----------------------------------------------------------------------------
# iip3
# -----------------------------------------------------------------------------
# The tones reach rfin at A = 10 mV each (-30 dBm available from 50 ohm).
# For y = a1 x + a3 x^3 with a1 = 4 and a3 = -160 the intercept lies at
# A^2 = (4/3) |a1 / a3| = 0.03333 V^2, that is A^2 / (2 * 50) = 0.3333 mW or
# -4.771 dBm. The tones at the output are compressed by
# (9/4) a3 A^2 / a1 = -0.9 %, so the bench must read
# -30 + 10 log10((a1 A + (9/4) a3 A^3) / ((3/4) |a3| A^3)) = -4.810 dBm.

set cubic_formula [expr {10 * log10((4.0 / 3) * (4.0 / 160) / (2 * 50) / 1e-3)}]
set cubic_exact   [expr {-30 + 10 * log10((4 * 0.01 - 2.25 * 160 * 1e-6) / (0.75 * 160 * 1e-6))}]

test lna-iip3-cubic-1 {the cubic stand-in gives the intercept within 0.5 dB} -body {
    set value [figure [result iip3 lna_cubic lna_cubic.spice] iip3_dbm]
    list [format %.3f $cubic_formula] [near $value $cubic_formula 0.5] \
        [format %.3f $cubic_exact] [near $value $cubic_exact 0.01]
} -result {-4.771 1 -4.810 1}

test lna-iip3-cubic-2 {the tone gain is a1 / 2 less the compression} -body {
    set value [figure [result iip3 lna_cubic lna_cubic.spice] gain_db]
    near $value [expr {20 * log10((4 - 2.25 * 160 * 1e-4) / 2)}] 0.01
} -result 1

test lna-iip3-linear-1 {without the cubic term the products lie 120 dB below the tones} -body {
    expr {[figure [result iip3 lna_linear lna_cubic.spice] im3_dbc] < -120}
} -result 1

test lna-iip3-kit-1 {a kit nfet stand-in runs and gives finite figures} -body {
    set run [result iip3 lna_kit_cs lna_kit_cs.spice kit]
    list [string is double -strict [figure $run iip3_dbm]] \
        [lsort [dict keys [dict get $run figures]]]
} -result {1 {gain_db iip3_dbm im3_dbc}}

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

foreach bench {rf iip3} {
    test lna-$bench-fail-1 "$bench: a missing netlist fails and prints no figure" -body {
        set run [run_bench $bench lna_pad [case nokit_lna.spice] empty]
        list [dict get $run status] [dict get $run stdout]
    } -result {1 {}}

    test lna-$bench-fail-2 "$bench: a cell with other ports fails" -body {
        set run [run_bench $bench nfet_vccs [case nfet_bench_vccs.spice] empty]
        list [dict get $run status] [string match "*expected rfin, rfout, vdd, vss*" \
            [dict get $run stderr]]
    } -result {1 1}

    test lna-$bench-fail-3 "$bench: a garbled spiral list fails" -body {
        set run [run_bench $bench lna_pad [case lna_pad.spice] empty 27 \
            [list [case lna_spirals_garbled.txt]]]
        list [dict get $run status] [string match "*line 2 is not 'spiral*" \
            [dict get $run stderr]]
    } -result {1 1}
}

test lna-rf-fail-4 {a missing log fails} -body {
    rfbench::figures [dict get [result rf lna_pad lna_pad.spice] directory] \
        [file join $scratch nokit.log] 27 0
} -returnCodes error -match glob -result {no ngspice log*}

test lna-rf-fail-5 {a garbled log fails} -body {
    rfbench::figures [dict get [result rf lna_pad lna_pad.spice] directory] \
        [case lna_rf_garbled.out] 27 0
} -returnCodes error -match glob -result {*'rf_idd'*is not a finite number (0.00l)*}

test lna-rf-fail-6 {a log with an ngspice error fails} -body {
    rfbench::figures [dict get [result rf lna_pad lna_pad.spice] directory] \
        [case lna_rf_error.out] 27 0
} -returnCodes error -match glob -result {ngspice reported: Error: argument out of range for db*}

test lna-rf-fail-7 {a noise table from the wrong plot fails} -body {
    rfbench::figures [dict get [result rf lna_pad lna_pad.spice] directory] \
        [case lna_rf_wrong_plot.out] 27 0
} -returnCodes error -match glob -result {*not written from the noise spectrum*}

test lna-rf-fail-8 {a table with a non-finite value fails} -body {
    set source [dict get [result rf lna_pad lna_pad.spice] directory]
    set copy [file join $scratch garbled_table]
    file delete -force $copy
    file copy $source $copy
    set band [file join $copy rf_band.txt]
    set lines [split [benchkit::read_text $band] \n]
    lset lines 5 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 5] {\1nan}]
    write_file $band [join $lines \n]
    rfbench::figures $copy [file join $copy rf.log] 27 0
} -returnCodes error -match glob -result {*rf_band.txt line 6 holds 'nan'*}

test lna-iip3-fail-4 {a missing log fails} -body {
    iip3bench::figures [dict get [result iip3 lna_cubic lna_cubic.spice] directory] \
        [file join $scratch nokit.log] 0
} -returnCodes error -match glob -result {no ngspice log*}

test lna-iip3-fail-5 {a log cut short fails} -body {
    iip3bench::figures [dict get [result iip3 lna_cubic lna_cubic.spice] directory] \
        [case lna_iip3_cut.out] 0
} -returnCodes error -match glob -result {*'iip3_done'*found 0*}

test lna-iip3-fail-6 {an aborted transient fails though the log ends normally} -body {
    iip3bench::figures [dict get [result iip3 lna_cubic lna_cubic.spice] directory] \
        [case lna_iip3_aborted.out] 0
} -returnCodes error -match glob -result {ngspice reported: doAnalyses: TRAN:  Timestep too small*}

test lna-iip3-fail-7 {a waveform cut short fails} -body {
    set source [dict get [result iip3 lna_cubic lna_cubic.spice] directory]
    set copy [file join $scratch cut_wave]
    file delete -force $copy
    file copy $source $copy
    set wave [file join $copy iip3_wave.txt]
    set lines [split [string trim [benchkit::read_text $wave]] \n]
    write_file $wave [join [lrange $lines 0 end-100] \n]
    iip3bench::figures $copy [file join $copy iip3.log] 0
} -returnCodes error -match glob -result {*has 19901 rows, expected 20001}

# -----------------------------------------------------------------------------
# Sweeps and extremes
# -----------------------------------------------------------------------------

test lna-sweep-1 {a sweep that stops short of the upper band edge fails} -body {
    set rows {}
    for {set index 0} {$index < 168} {incr index} {
        lappend rows [list [expr {2.4e9 + $index * 0.08e9 / 167}] 0]
    }
    lnabench::check_scale $rows 2.4e9 2.4835e9 168 "the band sweep"
} -returnCodes error -match glob -result {the band sweep point 1 is at *}

test lna-sweep-2 {the band sweep holds both edges and 2.44 GHz} -body {
    set rows {}
    for {set index 0} {$index < 168} {incr index} {
        lappend rows [list [expr {2.4e9 + $index * 0.5e6}] 0]
    }
    lnabench::check_scale $rows 2.4e9 2.4835e9 168 "the band sweep"
    list [lindex $rows 0 0] [lindex $rows 80 0] [lindex $rows end 0]
} -result {2400000000.0 2440000000.0 2483500000.0}

test lna-sweep-3 {the lowest value is found in either order} -body {
    list [lnabench::extreme {{1 -3.0} {2 -4.0}} 1 min] \
        [lnabench::extreme {{1 -4.0} {2 -3.0}} 1 min]
} -result {{-4.0 2} {-4.0 1}}

test lna-sweep-4 {the highest value is found in either order} -body {
    list [lnabench::extreme {{1 5.1} {2 5.2}} 1 max] \
        [lnabench::extreme {{1 5.2} {2 5.1}} 1 max]
} -result {{5.2 2} {5.2 1}}

# -----------------------------------------------------------------------------
# Spiral list
# -----------------------------------------------------------------------------

test lna-spiral-1 {each listed spiral gets its inductor} -body {
    set directory [file join $scratch spiral]
    file mkdir $directory
    set out [lnabench::prepare_netlist [case lna_spiral.spice] lna_spiral \
        [case lna_spirals.txt] $directory]
    set text [benchkit::read_text $out]
    list [regexp -line {^Lgate rfin rfin_lgate 3.4e-09$} $text] \
        [regexp -line {^Lload vdd vdd_lload 5e-09$} $text]
} -result {1 1}

test lna-spiral-2 {a spiral device with no list fails} -body {
    lnabench::prepare_netlist [case lna_spiral.spice] lna_spiral "" [file join $scratch spiral]
} -returnCodes error -match glob -result {*match no spiral*}

test lna-spiral-3 {a list with no spiral fails} -body {
    lnabench::read_spirals [write_file [file join $scratch no_spiral.txt] "# none\n"] lna
} -returnCodes error -match glob -result {*names no spiral}

test lna-spiral-4 {r= gives the record a series resistance, ahead of SUBCKT} {
    set path [write_file [file join $scratch with_r.txt] \
        "spiral gate rfin gate 3.4e-09 r=2.4\nspiral load vdd rfout 5e-09 r=1.5 lna_spiral\n"]
    lmap record [lnabench::read_spirals $path lna] {
        list [dict get $record resistance] [dict get $record subckt]
    }
} {{2.4 lna} {1.5 lna_spiral}}

test lna-spiral-5 {an empty r= fails} -body {
    lnabench::read_spirals [write_file [file join $scratch empty_r.txt] "spiral gate rfin gate 3.4e-09 r=\n"] lna
} -returnCodes error -match glob -result {*has a bad setting 'r='*}

test lna-spiral-6 {c_a, c_b, c_ab and ground add the pi model's capacitors} {
    set path [write_file [file join $scratch with_c.txt] \
        "spiral gate rfin gate 3.4e-09 r=2.4 c_a=1e-13 c_b=2e-13 c_ab=3e-14 ground=vss\nspiral load vdd rfout 5e-09\n"]
    set directory [file join $scratch with_c]
    file mkdir $directory
    set out [lnabench::prepare_netlist [case lna_spiral.spice] lna_spiral $path $directory]
    set text [benchkit::read_text $out]
    list [regexp -line {^Cgate_a rfin vss 1e-13$} $text] [regexp -line {^Cgate_b gate vss 2e-13$} $text] \
        [regexp -line {^Cgate_ab rfin gate 3e-14$} $text]
} {1 1 1}

test lna-spiral-7 {an unknown setting fails} -body {
    lnabench::read_spirals [write_file [file join $scratch bad_key.txt] "spiral gate rfin gate 3.4e-09 q=5\n"] lna
} -returnCodes error -match glob -result {*has a bad setting 'q=5'*}

# -----------------------------------------------------------------------------
# The LNA schematic: own NF against ngspice's sp noise figure
# -----------------------------------------------------------------------------
# The sp noise figure leaves out flicker noise, which the own NF counts, so
# the two may differ by a few tenths of a dB at 2.44 GHz; a factor of 2 in
# noise power (3 dB) or a wrong temperature would show far above that.

test lna-schematic-nf {own NF of the LNA at tt, 2.44 GHz, against the sp noise figure} {
    set text [string map [list ".include \"bias.spice\"" ""] \
        [benchkit::read_text [file join $root lna lna.spice]]]
    set netlist [write_file [file join $scratch lna_flat.spice] \
        "[benchkit::read_text [file join $root lna bias.spice]]\n$text"]
    set result [run_bench rf lna $netlist kit 27 \
        [list [file join $root lna spirals_schematic.list]]]
    set own [figure $result nf_2g44_db]
    set sp  [figure $result nf_sp_2g44_db]
    list [expr {$own > 1.0 && $own < 5.0}] [expr {abs($own - $sp) < 0.25}]
} {1 1}

# -----------------------------------------------------------------------------
# Operating point guard
# -----------------------------------------------------------------------------

foreach bench {rf iip3} {
    test lna-$bench-bound-1 "$bench: a supply current below zero fails after the ramp too" -body {
        set run [run_bench $bench lna_backfeed [case lna_bounds.spice] empty]
        list [dict get $run status] [dict get $run stdout] [dict get $run stderr] \
            [benchkit::read_text [file join [dict get $run directory] ${bench}_start.log]]
    } -result [list 1 {} "$bench.tcl: the operating point breaks its bounds after a supply ramp too: the supply current is -9 mA, not above zero" \
        "op: the supply current is -9 mA, not above zero\nop after a supply ramp: the supply current is -9 mA, not above zero\n"]

    test lna-$bench-bound-2 "$bench: a node a volt above vdd fails and is named" -body {
        set run [run_bench $bench lna_lifted [case lna_bounds.spice] empty]
        list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
    } -result [list 1 {} "$bench.tcl: the operating point breaks its bounds after a supply ramp too: node xdut.lift is at 2.8 V, above 2.5 V"]
}

# Runs a bench's deck once with the given ramp setting and reads its figures.
proc run_deck {bench cell netlist header ramp} {
    set directory [file join $::scratch deck $bench $cell $ramp]
    file mkdir $directory
    set dut [lnabench::prepare_netlist [case $netlist] $cell "" $directory]
    set values [dict create HEADER [dict get $::headers $header] NETLIST $dut \
        INSTANCE [lnabench::instance [case $netlist] $cell] VDD 1.8 RAMP $ramp]
    set template [file join $::root lna benches $bench.spice]
    set deck [benchkit::fill_deck $template [file join $directory $bench.sp] $values]
    set log [file join $directory $bench.log]
    benchkit::ngspice $directory $deck $log
    if {$bench eq "rf"} {
        return [list [rfbench::figures $directory $log 27 $ramp] [benchkit::read_text $log]]
    }
    return [list [iip3bench::figures $directory $log $ramp] [benchkit::read_text $log]]
}

test lna-rf-ramp-1 {the rf deck's supply ramp gives the kit stand-in the same figures} -body {
    set plain [result rf lna_kit_cs lna_kit_cs.spice kit]
    lassign [run_deck rf lna_kit_cs lna_kit_cs.spice kit 1] ramped log
    list [string match "*Transient op finished successfully*" $log] \
        {*}[lmap name {s21_db s11_db nf_db k_min} {
            near [dict get $ramped $name] [figure $plain $name] 0.001
        }] [near [dict get $ramped idd_ma] [figure $plain idd_ma] 1e-4]
} -result {1 1 1 1 1 1}

test lna-iip3-ramp-1 {the iip3 deck's supply ramp gives the kit stand-in the same intercept} -body {
    set plain [result iip3 lna_kit_cs lna_kit_cs.spice kit]
    lassign [run_deck iip3 lna_kit_cs lna_kit_cs.spice kit 1] ramped log
    list [string match "*Transient op finished successfully*" $log] \
        [near [dict get $ramped iip3_dbm] [figure $plain iip3_dbm] 0.01] \
        [near [dict get $ramped gain_db] [figure $plain gain_db] 0.01]
} -result {1 1 1}

test lna-rf-ramp-2 {a log with another ramp setting than asked fails} -body {
    set directory [dict get [result rf lna_pad lna_pad.spice] directory]
    rfbench::figures $directory [file join $directory rf.log] 27 1
} -returnCodes error -match glob -result {the deck ran with rf_ramp 0, the bench asked for 1}

# -----------------------------------------------------------------------------
# A false operating point of the LNA schematic
# -----------------------------------------------------------------------------
# Mismatch sample 3 at ss, -40 degC and 1.62 V: ngspice's op converges on a
# state that draws -67.4 mA with vb1 at -1.363 V. The bench must find the
# powered-up state instead, and its figures must match a run from the state
# that an explicit 1 us supply ramp reaches (lna_false_op_ramp.spice), set
# as nodesets of every node.

dict set headers false_op [write_file [file join $scratch false_op_header.spice] \
    [string map [list {$PDK_ROOT} $env(PDK_ROOT)] \
        [benchkit::read_text [case lna_false_op_header.spice]]]]

proc false_op_run {header} {
    if {![info exists ::false_op($header)]} {
        set ::false_op($header) [run_bench rf lna [case lna_false_op.spice] $header -40.0 \
            [list [case lna_false_op_spirals.list]] 1.62]
    }
    return $::false_op($header)
}

# Voltages of the last point of an ASCII rawfile, as .nodeset lines. Nodes
# inside device models (named with #) are left out.
proc nodesets {path} {
    set lines [split [benchkit::read_text $path] \n]
    regexp -line {^No\. Variables:\s*(\d+)} [join $lines \n] -> count
    set start [lsearch -exact $lines "Variables:"]
    set names [lmap line [lrange $lines $start+1 $start+$count] {lindex $line 1}]
    set values [regexp -all -inline {\S+} [join [lrange $lines [expr {$start + $count + 2}] end] " "]]
    set last [lrange $values end-[expr {$count - 1}] end]
    set result {}
    foreach name $names value $last {
        if {[string match v(* $name] && ![string match *#* $name]} {
            lappend result ".nodeset $name=$value"
        }
    }
    return [join $result \n]
}

test lna-false-op-1 {the false op is found again by a supply ramp, and the bench says so} -body {
    set run [false_op_run false_op]
    list [dict get $run status] [dict get $run stderr] \
        [split [string trim [benchkit::read_text [file join [dict get $run directory] rf_start.log]]] \n]
} -result {0 {} {{op: the supply current is -67.45 mA, not above zero; node xdut.xbias.xrcas.x0.t2 is at -7.988 V, below -0.7 V (16 more nodes outside)} {op after a supply ramp: every bound held}}}

test lna-false-op-2 {the bench ends on the powered-up state, within 0.1 dB of the ramped run} -body {
    set run [false_op_run false_op]
    set directory [file join $scratch ramped]
    file mkdir $directory
    set deck [benchkit::fill_deck [case lna_false_op_ramp.spice] [file join $directory ramp.sp] \
        [dict create HEADER [dict get $headers false_op] \
            NETLIST [file join [dict get $run directory] dut.spice]]]
    benchkit::ngspice $directory $deck [file join $directory ramp.log]
    dict set ::headers ramped [write_file [file join $directory header.spice] \
        "[benchkit::read_text [dict get $headers false_op]]\n[nodesets [file join $directory ramp_state.raw]]\n"]
    set reference [false_op_run ramped]
    set note [benchkit::read_text [file join [dict get $reference directory] rf_start.log]]
    list $note [figure $run rf_ok] [expr {[figure $run idd_ma] > 3.0 && [figure $run idd_ma] < 3.2}] \
        {*}[lmap name {s21_db s11_db nf_db} {
            near [figure $run $name] [figure $reference $name] 0.1
        }] [near [figure $run idd_ma] [figure $reference idd_ma] 0.01]
} -result [list "op: every bound held\n" 1 1 1 1 1 1]

file delete -force $scratch
cleanupTests
