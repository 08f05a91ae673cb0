# ==============================================================================
# test_spice.tcl  tests of the paused-transient steps on a small deck
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

set cases  [file join [file dirname [file normalize [info script]]] cases]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] poprail_spice_[pid]]
file mkdir $folder

# A session on the RC deck, paused at 0.1 us with a 10 ns step limit.
proc paused {} {
    set session [::poprail::spice::start [file join $::cases rc_ramp.sp] [file join $::folder rc.log]]
    ::poprail::spice::send $session "save v(out)"
    ::poprail::spice::send $session "stop when time > 0.1u"
    ::poprail::spice::send $session "tran 1n 50u 0 10n"
    return $session
}

proc above {level value} {
    return [expr {$value > $level}]
}

# ------------------------------------------------------------------------------
# Last values
# ------------------------------------------------------------------------------

test last-known {the out node follows the ramp 1 ns behind} -body {
    set session [paused]
    lassign [::poprail::spice::last $session {time v(out)}] time value
    ::poprail::spice::stop $session
    expr {abs($value - ($time - 1e-9) * 1e6) < 2e-3 && $time > 0.1e-6 && $time < 0.12e-6}
} -result 1

test last-garbled {a vector that does not exist fails} -body {
    set session [paused]
    try {
        ::poprail::spice::last $session {v(nowhere)}
    } finally {
        ::poprail::spice::stop $session
    }
} -returnCodes error -match glob -result {*}

# ------------------------------------------------------------------------------
# Advance until a condition
# ------------------------------------------------------------------------------

test advance-known {out passes 0.5 V in the step that ends near 0.6 us} -body {
    set session [paused]
    set time [::poprail::spice::advance $session {v(out)} 1e-7 20 {above 0.5}]
    ::poprail::spice::stop $session
    expr {$time > 0.5e-6 && $time < 0.62e-6}
} -result 1

test advance-other-level {a condition at 0.25 V holds earlier than one at 0.5 V} -body {
    set session [paused]
    set low [::poprail::spice::advance $session {v(out)} 1e-7 20 {above 0.25}]
    set high [::poprail::spice::advance $session {v(out)} 1e-7 20 {above 0.5}]
    ::poprail::spice::stop $session
    expr {$low < $high && $low > 0.25e-6 && $low < 0.42e-6}
} -result 1

test advance-count {a condition that never holds fails after the count} -body {
    set session [paused]
    try {
        ::poprail::spice::advance $session {v(out)} 1e-7 3 {above 2.0}
    } finally {
        ::poprail::spice::stop $session
    }
} -returnCodes error -match glob -result {*did not hold within 3 steps*}

test advance-garbled {a step that is not a number fails} -body {
    set session [paused]
    try {
        ::poprail::spice::advance $session {v(out)} 0.1u 3 {above 0.5}
    } finally {
        ::poprail::spice::stop $session
    }
} -returnCodes error -match glob -result {*not a time in seconds}

file delete -force $folder
cleanupTests
