# ==============================================================================
# test_tester.tcl  tests of the tester steps on a stand-in part
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

set cases  [file join [file dirname [file normalize [info script]]] cases]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] poprail_tester_[pid]]
file mkdir $folder

# A powered part at the given code. The stand-in's threshold is
# 1.25 V - 10.3 mV times the code.
proc contact {code} {
    set session [::poprail::spice::start [file join $::cases tester_part.sp] [file join $::folder part.log]]
    set part [::poprail::tester::part $session $::folder]
    {*}$part temp 27
    {*}$part code $code
    return [list $session $part]
}

proc level {session} {
    return [dict get $::poprail::tester::state($session) level]
}

# ------------------------------------------------------------------------------
# Profile level
# ------------------------------------------------------------------------------

test level-known {a level between two points is interpolated} -body {
    ::poprail::tester::level_at {0 0.9 10e-6 0.9 30e-6 1.1} 20e-6
} -result 1.0

test level-ends {a level before the first point or after the last is held} -body {
    list [::poprail::tester::level_at {1e-6 0.9 3e-6 1.1} 0] [::poprail::tester::level_at {1e-6 0.9 3e-6 1.1} 5e-6]
} -result {0.9 1.1}

test level-falling {a falling move is interpolated downward} -body {
    format %.3f [::poprail::tester::level_at {0 1.2 4e-6 0.8} 1e-6]
} -result 1.100

test level-odd {a profile with an unpaired value fails} -body {
    ::poprail::tester::level_at {0 0.9 1e-6} 0
} -returnCodes error -match glob -result {*not a list of time and level pairs}

test level-garbled {a time that is not a number fails} -body {
    ::poprail::tester::level_at {0 0.9 1e-6 1.0} soon
} -returnCodes error -match glob -result {*not a number}

# ------------------------------------------------------------------------------
# Probes on the stand-in part
# ------------------------------------------------------------------------------

test rising-known {code 16 rises at 1.0852 V and the ramp ends there} -body {
    lassign [contact 16] session part
    set threshold [{*}$part rising 1.05 1.12]
    set left [level $session]
    ::poprail::spice::stop $session
    list [expr {abs($threshold - 1.0852) < 0.5e-3}] [expr {$left > $threshold && $left < $threshold + 0.003}]
} -result {1 1}

test rising-early {PGOOD high before the slow ramp gives no threshold} -body {
    lassign [contact 16] session part
    set threshold [{*}$part rising 1.09 1.12]
    ::poprail::spice::stop $session
    set threshold
} -result {}

test read-high {a read above the threshold is high and ends at the threshold} -body {
    lassign [contact 16] session part
    set high [{*}$part read 1.10]
    set left [level $session]
    ::poprail::spice::stop $session
    list $high [expr {$left > 1.0852 && $left < 1.0882}]
} -result {1 1}

test read-low {a read below the threshold is low and runs to its level} -body {
    lassign [contact 16] session part
    set high [{*}$part read 1.08]
    set left [level $session]
    ::poprail::spice::stop $session
    list $high [format %.3f $left]
} -result {0 1.080}

test trim-known {the trim keeps code 15, 4.5 mV below the target, over code 14, 5.8 mV above} -body {
    lassign [contact 16] session part
    set code [::poprail::trim::run $part]
    set threshold [::poprail::bench::threshold_near $part 1.10]
    ::poprail::spice::stop $session
    list $code [expr {abs($threshold - 1.0955) < 0.5e-3}]
} -result {15 1}

file delete -force $folder
cleanupTests
