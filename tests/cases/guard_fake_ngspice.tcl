# =============================================================================
# guard_fake_ngspice.tcl   stand-in for ngspice in the op guard tests
# =============================================================================
# tclsh guard_fake_ngspice.tcl PLAIN RAMP -b -o LOG DECK reads the ramp
# setting and the op file name from DECK, and acts on PLAIN or RAMP, each a
# list {OP STATUS ?LINE?}: it copies OP (unless none) to the op file, writes
# LOG, with LINE in it where given, and exits with STATUS.

lassign $argv plain ramp
set log  [lindex $argv [expr {[lsearch -exact $argv -o] + 1}]]
set deck [lindex $argv end]

set channel [open $deck r]
set text [read $channel]
close $channel
if {![regexp -line {^let ramp = ([01])$} $text -> setting]
        || ![regexp -line {^write (\S+)$} $text -> op_file]} {
    puts stderr "fake ngspice: no ramp setting or op file in $deck"
    exit 2
}

lassign [expr {$setting ? $ramp : $plain}] op status line
if {$op ne "none"} {
    file copy -force $op $op_file
}
set channel [open $log w]
puts $channel "fake ngspice ran with ramp $setting"
if {$line ne ""} {
    puts $channel $line
}
close $channel
exit $status
