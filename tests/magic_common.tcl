# =============================================================================
# magic_common.tcl         shared checks of the Magic test scripts
# =============================================================================

set failures {}

proc expect {what condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "crescent-test: ok   $what"
    } else {
        puts "crescent-test: FAIL $what"
        lappend ::failures $what
    }
}

# An empty folder outside the repository.
proc scratch_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# The last line is "crescent-test: pass" only when every check passed.
proc finish {} {
    if {[llength $::failures]} {
        puts "crescent-test: [llength $::failures] failed"
    } else {
        puts "crescent-test: pass"
    }
    quit -noprompt
}
