# =============================================================================
# magic_verdict.test       verdict of a Magic test script run
# =============================================================================

package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] magic_verdict.tcl]

set pass_output "crescent-test: ok   one\ncrescent-test: pass"

# -----------------------------------------------------------------------------
# Passes
# -----------------------------------------------------------------------------

test verdict-pass {a run that ends with the pass line passes} -body {
    magic_verdict 0 $pass_output {-code 0}
} -result pass

test verdict-pass-blank {trailing blank lines do not hide the pass line} -body {
    magic_verdict 0 "$pass_output\n\n" {-code 0}
} -result pass

# -----------------------------------------------------------------------------
# Crashes
# -----------------------------------------------------------------------------

test verdict-killed {a segmentation fault is named as a crash} -body {
    magic_verdict 1 "$pass_output\nchild killed: segmentation violation" \
        {-code 1 -errorcode {CHILDKILLED 4711 SIGSEGV {segmentation violation}}}
} -result {Magic crashed (SIGSEGV, segmentation violation)}

test verdict-signal-status {a signal passed on as status 139 is a crash} -body {
    magic_verdict 1 "child process exited abnormally" \
        {-code 1 -errorcode {CHILDSTATUS 4711 139}}
} -result {Magic crashed (exit status 139, signal 11)}

test verdict-crash-after-pass {a crash after the pass line is still a crash} -body {
    magic_verdict 1 $pass_output \
        {-code 1 -errorcode {CHILDKILLED 4711 SIGABRT abort}}
} -result {Magic crashed (SIGABRT, abort)}

# -----------------------------------------------------------------------------
# Other failures
# -----------------------------------------------------------------------------

test verdict-status {a non-zero exit that is no signal fails} -body {
    magic_verdict 1 "$pass_output\nchild process exited abnormally" \
        {-code 1 -errorcode {CHILDSTATUS 4711 1}}
} -result {did not end with a pass (status 1)}

test verdict-status-128 {exit status 128 is not read as a signal} -body {
    magic_verdict 1 "" {-code 1 -errorcode {CHILDSTATUS 4711 128}}
} -result {did not end with a pass (status 1)}

test verdict-no-pass {a run left at the prompt after a Tcl error fails} -body {
    magic_verdict 0 "crescent-test: ok   one\ncan't read \"x\": no such variable" {-code 0}
} -result {did not end with a pass (status 0)}

test verdict-failed-count {a run that counts failures fails} -body {
    magic_verdict 0 "crescent-test: FAIL one\ncrescent-test: 1 failed" {-code 0}
} -result {did not end with a pass (status 0)}

test verdict-empty {a run with no output fails} -body {
    magic_verdict 0 "" {-code 0}
} -result {did not end with a pass (status 0)}

test verdict-pass-not-last {a pass line followed by more output fails} -body {
    magic_verdict 0 "$pass_output\nmore" {-code 0}
} -result {did not end with a pass (status 0)}

cleanupTests
