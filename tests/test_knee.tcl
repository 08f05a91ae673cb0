# ==============================================================================
# test_knee.tcl  tests of the limiter knee read
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The rail rises from 1.30 V by 20 mV a microsecond. The current stays at
# 1 uA up to 5 us and then rises by 100 uA a microsecond, so it passes
# 250 uA at 7.49 us, where the rail is at 1.4498 V.
proc ramp {{early 0}} {
    set times {}
    set volts {}
    set currents {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 0.1e-6}]
        lappend times $t
        lappend volts [expr {1.30 + 0.02e6 * $t}]
        if {$t < 5e-6} {
            set current 1e-6
        } else {
            set current [expr {1e-6 + 100 * ($t - 5e-6)}]
        }
        # a start-up clamp that takes 1 mA before 1 us
        if {$early && $t < 1e-6} {
            set current 1e-3
        }
        lappend currents $current
    }
    return [list $times $volts $currents]
}

test knee-known {rail at 250 uA on a known ramp} -body {
    lassign [ramp] times volts currents
    format %.4f [::poprail::knee::level $times $volts $currents 2e-6]
} -result 1.4498

test knee-target {half the current gives an earlier, lower knee} -body {
    lassign [ramp] times volts currents
    format %.4f [::poprail::knee::level $times $volts $currents 2e-6 125e-6]
} -result 1.4248

test knee-start {the start-up clamp's current before the ramp is not read} -body {
    lassign [ramp 1] times volts currents
    format %.4f [::poprail::knee::level $times $volts $currents 2e-6]
} -result 1.4498

test knee-falling {a current that falls through 250 uA is no knee} -body {
    lassign [ramp] times volts currents
    ::poprail::knee::level $times $volts [lreverse $currents] 4e-6
} -returnCodes error -match glob -result {*never reached*}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test knee-above {a limiter already above 250 uA at the ramp's start fails} -body {
    lassign [ramp 1] times volts currents
    ::poprail::knee::level $times $volts $currents 0.5e-6
} -returnCodes error -match glob -result {*at the start of the ramp*}

test knee-never {a current that never reaches 250 uA fails} -body {
    lassign [ramp] times volts currents
    ::poprail::knee::level $times $volts [lrepeat [llength $times] 1e-6] 2e-6
} -returnCodes error -match glob -result {*never reached*}

test knee-garbled {a point that is not a number fails} -body {
    lassign [ramp] times volts currents
    ::poprail::knee::level $times [lreplace $volts 3 3 nan?] $currents 2e-6
} -returnCodes error -match glob -result {*is not a number}

test knee-lengths {columns of different lengths fail} -body {
    lassign [ramp] times volts currents
    ::poprail::knee::level $times [lrange $volts 1 end] $currents 2e-6
} -returnCodes error -match glob -result {*at least two points*}

test knee-empty {an empty waveform fails} -body {
    ::poprail::knee::level {} {} {} 0
} -returnCodes error -match glob -result {*at least two points*}

cleanupTests
