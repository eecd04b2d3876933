# =============================================================================
# magic_verdict.tcl        verdict of one Magic test script run
# =============================================================================

# Returns "pass", or the reason for a failure, from the catch status, the
# output and the catch options of an exec of Magic. A Tcl error leaves Magic
# at its prompt with status 0, so only a last line "crescent-test: pass"
# counts as a pass.
proc magic_verdict {status output options} {
    set code {}
    if {$status} {
        set code [dict get $options -errorcode]
    }

    # The magic command is a shell script, which may report a signal as an
    # exit status of 128 plus its number.
    if {[lindex $code 0] eq "CHILDKILLED"} {
        return "Magic crashed ([lindex $code 2], [lindex $code 3])"
    }
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] > 128} {
        return "Magic crashed (exit status [lindex $code 2], signal [expr {[lindex $code 2] - 128}])"
    }

    set lines [split [string trim [magic_output $output]] \n]
    if {$status || [lindex $lines end] ne "crescent-test: pass"} {
        return "did not end with a pass (status $status)"
    }
    return pass
}

# The output without the line that Tcl's exec appends for a failed child.
proc magic_output {output} {
    regsub {\n?child (process exited abnormally|killed: .*)$} $output "" output
    return $output
}
