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

# Size of one lambda in nm, read from Magic's units.
proc lambda_nm {} {
    units lambda
    box values 0 0 1000 1000
    units microns
    set size [lindex [box values] 2]
    units internal
    return [expr {round($size)}]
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
