# =============================================================================
# all.tcl                  runs every own test file
# =============================================================================
# tcltest files (*.test) run in tclsh and must report at least one test with
# none failed or skipped. Magic test scripts (*_magic.tcl) run in Magic in
# batch and must end with the line "crescent-test: pass", because a Tcl error
# in Magic leaves it at its prompt and it then exits with status 0.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "all.tcl: PDK_ROOT is not set"
    exit 1
}
set magic_rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set failures {}
set count  0
set passed_cases 0
set failed_cases 0
set listed_misses {}

# Test cases that fail and are kept as listed misses: rows own:misses:NAME
# of signoff/pending. Such a case is reported and does not fail the run.
set pending_misses {}
set pending_channel [open [file join $root signoff pending] r]
foreach line [split [read $pending_channel] \n] {
    if {[regexp {^own:misses:(\S+)\s} $line -> name]} {
        lappend pending_misses $name
    }
}
close $pending_channel

# -----------------------------------------------------------------------------
# tcltest files
# -----------------------------------------------------------------------------

foreach test_file [lsort [glob -nocomplain -directory $here *.test]] {
    incr count
    set name [file tail $test_file]
    set status [catch {exec [info nameofexecutable] $test_file 2>@1} output]
    puts $output
    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp $pattern $output -> total passed skipped failed]} {
        lappend failures "$name: no tcltest summary (status $status)"
        incr failed_cases
        continue
    }
    set failed_names {}
    foreach {- case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed_names $case
    }
    set misses {}
    foreach case $failed_names {
        if {$case in $pending_misses} {
            lappend misses $case
        }
    }
    lappend listed_misses {*}$misses
    incr passed_cases $passed
    incr failed_cases [expr {$total - $passed - [llength $misses]}]
    if {$total == 0 || $failed > [llength $misses] || $skipped > 0
            || $passed + [llength $misses] != $total || [llength $failed_names] != $failed} {
        lappend failures "$name: $total tests, $failed failed, $skipped skipped"
    }
}

# -----------------------------------------------------------------------------
# Magic test scripts
# -----------------------------------------------------------------------------

source [file join $here magic_verdict.tcl]

foreach script [lsort [glob -nocomplain -directory $here *_magic.tcl]] {
    incr count
    set name [file tail $script]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magic_rc $script < /dev/null 2>@1
    } output options]
    foreach line [split [magic_output $output] \n] {
        if {[string match "crescent-test:*" $line]} { puts $line }
    }
    set verdict [magic_verdict $status $output $options]
    if {$verdict eq "pass"} {
        incr passed_cases
    } else {
        puts $output
        lappend failures "$name: $verdict"
        incr failed_cases
    }
}

# -----------------------------------------------------------------------------
# pytest files
# -----------------------------------------------------------------------------
# Skipped, expected-failure and unexpectedly passing tests count as failures,
# as skips do for tcltest. Exit 5 (nothing collected) fails through the
# status, because test files exist whenever pytest is run.

if {[llength [glob -nocomplain -directory $here test_*.py]]} {
    incr count
    set status [catch {exec python3 -m pytest -q tests 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    puts $output
    set summary [lindex [split [string trim $output] \n] end]
    set counts [dict create]
    foreach {- number kind} [regexp -all -inline {(\d+) ([a-z]+)} $summary] {
        dict set counts [string trimright $kind s] $number
    }
    if {![regexp {^=* *(\d+ [a-z]+,? )+in [0-9.]+s} $summary]} {
        lappend failures "pytest: no summary (exit status $status)"
        incr failed_cases
    } else {
        set passed 0
        if {[dict exists $counts passed]} {
            set passed [dict get $counts passed]
        }
        set bad 0
        foreach kind {failed error skipped xfailed xpassed} {
            if {[dict exists $counts $kind]} {
                incr bad [dict get $counts $kind]
            }
        }
        incr passed_cases $passed
        incr failed_cases $bad
        if {$status || $bad > 0 || $passed == 0} {
            lappend failures "pytest: $summary (exit status $status)"
            if {$bad == 0} {
                incr failed_cases
            }
        }
    }
}

if {$count == 0} {
    lappend failures "no test files found in $here"
    incr failed_cases
}
foreach failure $failures { puts "FAILED $failure" }
foreach miss $listed_misses { puts "LISTED MISS $miss (signoff/pending own:misses:$miss)" }
puts "\ntests: $passed_cases passed, $failed_cases failed, [llength $listed_misses] listed misses"
exit [expr {[llength $failures] > 0}]
