# ==============================================================================
# all.tcl  runs the tests of the Tcl bench library
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set report [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] poprail_tests_[pid].log]
configure -testdir $here -file test_*.tcl -singleproc 1 -outfile $report
runAllTests

# runAllTests resets its counters, so the totals are read back from its log.
set channel [open $report r]
set log [read $channel]
close $channel
file delete $report
puts -nonewline $log
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total passed skipped failed]} {
    puts "tests did not report their totals"
    exit 1
}
if {[regexp {Test files exiting with errors} $log] || $total == 0} {
    puts "a test file could not be run"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
