# ==============================================================================
# test_wave.tcl  tests of the waveform measurements
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

# VSTORE ramps from 1.00 to 1.20 V over 200 us. PGOOD switches to VSTORE when
# VSTORE passes 1.10 V, so the threshold is 1.10 V at 100 us.
proc ramp {} {
    set times {}
    set supply {}
    set output {}
    for {set i 0} {$i <= 200} {incr i} {
        set time [expr {$i * 1e-6}]
        set level [expr {1.00 + 0.001 * $i}]
        lappend times $time
        lappend supply $level
        lappend output [expr {$level >= 1.10 ? $level : 0.0}]
    }
    return [list $times $supply $output]
}

test threshold-ramp {threshold of a known ramp} -body {
    lassign [ramp] times supply output
    set found [::poprail::wave::threshold $times $supply $output]
    expr {abs($found - 1.10) < 1e-3}
} -result 1

test threshold-none {an output that never rises has no threshold} -body {
    lassign [ramp] times supply output
    ::poprail::wave::threshold $times $supply [lrepeat [llength $times] 0.0]
} -result {}

test crossing-rise-fall {rising and falling crossings are told apart} -body {
    set times  {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [::poprail::wave::crossing $times $values 0.5 rise] \
         [::poprail::wave::crossing $times $values 0.5 fall] \
         [::poprail::wave::crossing $times $values 0.5 rise 1.0]
} -result {0.5 1.5 2.5}

test rise-after-known {first time at or above a level after a start} -body {
    set times  {0 1 2 3 4}
    set values {0.8 0.2 0.2 1.0 1.0}
    list [::poprail::wave::rise_after $times $values 0.6 0] \
         [::poprail::wave::rise_after $times $values 0.6 1] \
         [::poprail::wave::rise_after $times $values 0.6 3.5]
} -result {0 2.5 3.5}

test rise-after-never {a level never reached after the start gives none} -body {
    ::poprail::wave::rise_after {0 1 2 3} {1.0 0.0 0.2 0.1} 0.5 1
} -result {}

test rise-after-outside {a start outside the waveform fails} -body {
    ::poprail::wave::rise_after {0 1 2} {0 1 1} 0.5 5
} -returnCodes error -match glob -result {time 5 lies outside*}

test edges-count {edges after a time} -body {
    set times  {0 1 2 3 4 5}
    set values {0 1 0 1 1 1}
    list [::poprail::wave::edges $times $values 0.5] [::poprail::wave::edges $times $values 0.5 2.5]
} -result {3 1}

test peak-to-peak {peak-to-peak of a window} -body {
    ::poprail::wave::peak_to_peak {0 1 2 3 4} {1.2 1.21 1.19 1.25 1.0} 0 2
} -result [expr {1.21 - 1.19}]

test minimum-known {smallest value of a window, not of the whole signal} -body {
    ::poprail::wave::minimum {0 1 2 3 4} {0.05 0.03 0.04 0.02 -0.01} 1 3
} -result 0.02

test window-outside {a window past the end of the waveform fails} -body {
    ::poprail::wave::peak_to_peak {0 1 2 3 4} {1.2 1.21 1.19 1.25 1.0} 2 5
} -returnCodes error -match glob -result {*outside the waveform}

test mean-square {mean of a square wave of duty 25%} -body {
    format %.4f [::poprail::wave::mean {0 1 1 4} {2 2 0 0} 0 4]
} -result 0.5000

test settle-known {settling of a step that overshoots once} -body {
    set times  {0 1 2 3 4 5 6}
    set values {0 1.2 0.9 1.05 1.005 0.999 1.0}
    format %.3f [::poprail::wave::settle $times $values 1.0 0.01 1]
} -result 2.889

test settle-never {a signal still outside the band at the end never settled} -body {
    ::poprail::wave::settle {0 1 2} {0 0.5 0.8} 1.0 0.01 0
} -result {}

test gated-max {largest share while the gate is in range} -body {
    ::poprail::wave::gated_max {0.3 0.05 0.08 0.9} {0.2 0.5 1.0 1.1} 0.4 1.07
} -result 0.08

# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

test worst-max-orders {the largest wins in either order} -body {
    list [::poprail::wave::worst {3.5 12.0} max] [::poprail::wave::worst {12.0 3.5} max]
} -result {12.0 12.0}

test worst-min-orders {the smallest wins in either order} -body {
    list [::poprail::wave::worst {64 101} min] [::poprail::wave::worst {101 64} min]
} -result {64 64}

test worst-garbled {a figure that is not a number fails} -body {
    ::poprail::wave::worst {1.0 nan?} max
} -returnCodes error -match glob -result {*not a figure*}

test worst-empty {no figure fails} -body {
    ::poprail::wave::worst {} max
} -returnCodes error -match glob -result {*no figure*}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

test read-good {a wrdata file is read by vector name} -body {
    set data [::poprail::wave::read [file join $cases wave_good.txt]]
    list [::poprail::wave::column $data time] [::poprail::wave::column $data v(pgood)]
} -result {{0.0 1e-6 2e-6} {0.0 0.0 1.2}}

test read-missing {a missing file fails} -body {
    ::poprail::wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a garbled number fails} -body {
    ::poprail::wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-short-line {a line with a missing field fails} -body {
    ::poprail::wave::read [file join $cases wave_short.txt]
} -returnCodes error -match glob -result {*fields, not 3}

test read-no-header {a file without vector names fails} -body {
    ::poprail::wave::read [file join $cases wave_noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test column-missing {a vector that was not written fails} -body {
    set data [::poprail::wave::read [file join $cases wave_good.txt]]
    ::poprail::wave::column $data v(vload)
} -returnCodes error -match glob -result {no vector v(vload)*}

# ------------------------------------------------------------------------------
# Cutting a waveform
# ------------------------------------------------------------------------------

test cut-known {samples after the end are dropped from every vector} -body {
    set data [dict create time {0 1 2 3} v(a) {5 6 7 8}]
    set cut [::poprail::wave::cut $data 2]
    list [dict get $cut time] [dict get $cut v(a)]
} -result {{0 1 2} {5 6 7}}

test cut-between {an end between samples keeps the sample before it} -body {
    set data [dict create time {0 1 2 3} v(a) {5 6 7 8}]
    dict get [::poprail::wave::cut $data 2.5] v(a)
} -result {5 6 7}

test cut-too-early {an end before the second sample fails} -body {
    ::poprail::wave::cut [dict create time {0 1 2} v(a) {1 2 3}] 0.5
} -returnCodes error -match glob -result {fewer than two samples*}

test cut-no-time {a waveform with no time vector fails} -body {
    ::poprail::wave::cut [dict create v(a) {1 2 3}] 1
} -returnCodes error -match glob -result {no vector time*}

cleanupTests
