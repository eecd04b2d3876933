# =============================================================================
# mim_fake_ngspice.tcl     stand-in for ngspice in the MiM bench tests
# =============================================================================
# tclsh mim_fake_ngspice.tcl CASE -b -o LOG DECK copies CASE to LOG, or with
# CASE = fail exits with status 1 and writes nothing.

set case [lindex $argv 0]
set log [lindex $argv [expr {[lsearch -exact $argv -o] + 1}]]
if {$case eq "fail"} {
    puts stderr "fake ngspice: simulation failed"
    exit 1
}
file copy -force $case $log
exit 0
