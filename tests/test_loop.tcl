# ==============================================================================
# test_loop.tcl  tests of the loop margins and the kick response
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# T = A / (1 + s/p)^2 with A = 10 at p = 1 Hz crosses 1 where
# 1 + (f/p)^2 = 10, at 3 Hz, with a phase of -2 atan(3), so the margin is
# 180 - 143.13 = 36.87 degrees (36.9 between the grid points).
proc two_pole {gain} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {0.01 * pow(10, $i / 100.0)}]
        set x $f
        # (1 + jx)^2 = 1 - x^2 + 2jx
        set dr [expr {1 - $x * $x}]
        set di [expr {2 * $x}]
        set norm [expr {$dr * $dr + $di * $di}]
        lappend frequencies $f
        lappend real [expr {$gain * $dr / $norm}]
        lappend imaginary [expr {-$gain * $di / $norm}]
    }
    return [list $frequencies $real $imaginary]
}

test margins-known {phase margin and crossover of a known two-pole loop} -body {
    set margins [::poprail::loop::margins {*}[two_pole 10.0]]
    list [format %.1f [dict get $margins phase_margin_deg]] [format %.3f [dict get $margins crossing]] \
        [format %.2f [dict get $margins gain_margin_db]]
} -result {36.9 3.000 -20.00}

test margins-positive {a positive loop of 0.5 has no crossover and 6 dB of gain margin} -body {
    set margins [::poprail::loop::margins {1 10 100} {-0.5 -0.4 -0.1} {0 -0.1 -0.05}]
    list [dict get $margins dc] [format %.3f [dict get $margins gain_margin_db]] \
        [dict get $margins crossing] [dict get $margins phase_margin_deg]
} -result {-0.5 6.021 {} {}}

test margins-peak {the peak is taken where it lies, first or last} -body {
    set early [::poprail::loop::margins {1 10 100} {0.8 0.2 0.1} {0 0 0}]
    set late  [::poprail::loop::margins {1 10 100} {0.1 0.2 0.8} {0 0 0}]
    list [dict get $early peak] [dict get $late peak]
} -result {0.8 0.8}

test margins-garbled {a point that is not a number fails} -body {
    ::poprail::loop::margins {1 10 100} {0.5 x 0.1} {0 0 0}
} -returnCodes error -match glob -result {*is not a number}

test margins-order {frequencies that do not rise fail} -body {
    ::poprail::loop::margins {1 10 5} {0.5 0.4 0.1} {0 0 0}
} -returnCodes error -match glob -result {*do not rise*}

test margins-short {a loop gain of one point fails} -body {
    ::poprail::loop::margins {1} {0.5} {0}
} -returnCodes error -match glob -result {*at least two points*}

# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

# VREF at 0.50 V is kicked to 0.55 V from 1 to 2 us, swings to 0.49 V at
# 3 us and is back at 0.50 V from 4 us, so it enters the 1 % band at 3.5 us.
proc response {sign} {
    set times  {0 1e-6 1.5e-6 2e-6 3e-6 4e-6 5e-6}
    set values {}
    foreach offset {0 0 0.05 0.05 -0.01 0 0} {
        lappend values [expr {0.50 + $sign * $offset}]
    }
    return [list $times $values]
}

test kick-known {excursion, overshoot and settling of a known kick} -body {
    lassign [response 1] times values
    set result [::poprail::loop::kick $times $values 0.50 1e-6 2e-6 5e-6]
    list [format %.2f [dict get $result excursion_pct]] [format %.2f [dict get $result overshoot_pct]] \
        [format %.3g [dict get $result settle]]
} -result {10.00 20.00 1.5e-06}

test kick-down {the same kick downward gives the same figures} -body {
    lassign [response -1] times values
    set result [::poprail::loop::kick $times $values 0.50 1e-6 2e-6 5e-6]
    list [format %.2f [dict get $result excursion_pct]] [format %.2f [dict get $result overshoot_pct]] \
        [format %.3g [dict get $result settle]]
} -result {10.00 20.00 1.5e-06}

test kick-weak {a kick inside the band fails} -body {
    ::poprail::loop::kick {0 1 2 3} {0.5 0.501 0.5 0.5} 0.5 1 2 3
} -returnCodes error -match glob -result {*less than its settling band}

test kick-unsettled {a node still outside the band fails} -body {
    ::poprail::loop::kick {0 1 2 3} {0.5 0.6 0.58 0.56} 0.5 1 2 3
} -returnCodes error -match glob -result {*did not settle*}

test kick-order {a window that ends before the kick fails} -body {
    ::poprail::loop::kick {0 1 2 3} {0.5 0.6 0.5 0.5} 0.5 1 2 1.5
} -returnCodes error -match glob -result {*out of order}

# ------------------------------------------------------------------------------
# Operating point from a settled transient
# ------------------------------------------------------------------------------

set cases [file join [file dirname [file normalize [info script]]] cases]

test nodesets-known {node voltages at the last point, without model nodes or currents} -body {
    ::poprail::loop::nodesets [file join $cases loop_settle_raw.txt]
} -result ".nodeset v(vstore)=1.500000000000000e+00\n.nodeset v(xcore.xvref_a)=4.614199444600000e-01"

test nodesets-short {a raw file with fewer values than its points fails} -body {
    ::poprail::loop::nodesets [file join $cases loop_settle_short_raw.txt]
} -returnCodes error -match glob -result {*holds 12 values, not 3 points of 5}

test nodesets-wave {a wrdata file is no raw file} -body {
    ::poprail::loop::nodesets [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {*is not an ASCII raw file*}

test nodesets-missing {a missing raw file fails} -body {
    ::poprail::loop::nodesets [file join $cases missing_settle_raw.txt]
} -returnCodes error -match glob -result {no raw file *}

cleanupTests
