# ==============================================================================
# test_trim.tcl  tests of the production trim on a model part
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

# ------------------------------------------------------------------------------
# Model part
# ------------------------------------------------------------------------------

# A part whose rising threshold is 'top' at code 0 and falls by one step a
# code. It answers the tester's operations as a detector would, and counts
# the reads.
namespace eval model {
    variable top   1.25
    variable code  0
    variable reads 0
    variable ramps 0
}

proc model::threshold {code} {
    variable top
    return [expr {$top - $::poprail::trim::step * $code}]
}

proc model::part {operation args} {
    variable code
    variable reads
    variable ramps
    switch -- $operation {
        code   { set code [lindex $args 0] }
        temp   { }
        read   { incr reads; return [expr {[lindex $args 0] >= [threshold $code]}] }
        rising {
            # PGOOD rises on the ramp only when the threshold lies inside it
            incr ramps
            lassign $args low high
            set level [threshold $code]
            if {$level <= $low || $level > $high} {
                return {}
            }
            return $level
        }
        default { error "no operation $operation" }
    }
}

proc model::reset {top} {
    set ::model::top   $top
    set ::model::code  0
    set ::model::reads 0
    set ::model::ramps 0
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Code 15 lies 3 mV above 1.10 V and code 16 7.3 mV below it.
test search-known {five reads find the last code above the target} -body {
    model::reset [expr {1.103 + 15 * $::poprail::trim::step}]
    list [::poprail::trim::search model::part] $model::reads
} -result {15 5}

test nearer-above {the code above is kept when it is the nearer} -body {
    model::reset [expr {1.103 + 15 * $::poprail::trim::step}]
    ::poprail::trim::run model::part
} -result 15

test nearer-below {the code below is taken when it is the nearer} -body {
    model::reset [expr {1.108 + 15 * $::poprail::trim::step}]
    ::poprail::trim::run model::part
} -result 16

test run-six-reads {the whole trim takes six reads} -body {
    model::reset [expr {1.108 + 15 * $::poprail::trim::step}]
    ::poprail::trim::run model::part
    set model::reads
} -result 6

test run-leaves-code {the part is left at the trimmed code} -body {
    model::reset [expr {1.108 + 15 * $::poprail::trim::step}]
    ::poprail::trim::run model::part
    set model::code
} -result 16

test search-out-of-range {a part whose every code lies above the target ends at 31} -body {
    model::reset 1.60
    ::poprail::trim::run model::part
} -result 31

# ------------------------------------------------------------------------------
# Threshold near an estimate
# ------------------------------------------------------------------------------

test near-known {a threshold 5 mV above the estimate is found} -body {
    model::reset 1.105
    format %.4f [::poprail::bench::threshold_near model::part 1.100]
} -result 1.1050

test near-edges {thresholds 12 mV either side of the estimate lie inside the window} -body {
    set found {}
    foreach top {1.112 1.088} {
        model::reset $top
        lappend found [format %.4f [::poprail::bench::threshold_near model::part 1.100]]
    }
    set found
} -result {1.1120 1.0880}

test near-above {a threshold 18 mV above the estimate fails} -body {
    model::reset 1.118
    ::poprail::bench::threshold_near model::part 1.100
} -returnCodes error -match glob -result {*never rose within 15 mV*}

test near-below {a threshold 18 mV below the estimate fails} -body {
    model::reset 1.082
    ::poprail::bench::threshold_near model::part 1.100
} -returnCodes error -match glob -result {*never rose within 15 mV*}

test near-garbled {an estimate that is not a number fails} -body {
    model::reset 1.105
    ::poprail::bench::threshold_near model::part none
} -returnCodes error -match glob -result {*not a number}

# ------------------------------------------------------------------------------
# Threshold around an estimate, with the full search behind it
# ------------------------------------------------------------------------------

test around-known {a threshold 9 mV below the estimate takes one ramp} -body {
    model::reset 1.171
    set found [::poprail::bench::threshold_around model::part 1.180 0.95 1.30]
    list [format %.4f $found] $model::ramps
} -result {1.1710 1}

test around-far {a threshold 40 mV above the estimate is found by the full search} -body {
    model::reset 1.220
    set found [::poprail::bench::threshold_around model::part 1.180 0.95 1.30]
    list [format %.4f $found] $model::ramps
} -result {1.2200 4}

test around-far-below {a threshold 40 mV below the estimate is found by the full search} -body {
    model::reset 1.140
    set found [::poprail::bench::threshold_around model::part 1.180 0.95 1.30]
    list [format %.4f $found] $model::ramps
} -result {1.1400 4}

test around-missing {a threshold outside the whole range fails} -body {
    model::reset 1.400
    ::poprail::bench::threshold_around model::part 1.180 0.95 1.30
} -returnCodes error -match glob -result {*never rose on the coarse ramp*}

test around-garbled {an estimate that is not a number fails} -body {
    model::reset 1.171
    ::poprail::bench::threshold_around model::part {} 0.95 1.30
} -returnCodes error -match glob -result {*not a number}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test margin-known {codes to the nearer end of the range} -body {
    list [::poprail::trim::margin 0] [::poprail::trim::margin 16] [::poprail::trim::margin 31] [::poprail::trim::margin 3]
} -result {0 15 0 3}

test margin-bad {a code outside 0 to 31 fails} -body {
    ::poprail::trim::margin 32
} -returnCodes error -match glob -result {*outside 0 to 31}

test margin-garbled {a code that is not a number fails} -body {
    ::poprail::trim::margin sixteen
} -returnCodes error -match glob -result {*outside 0 to 31}

test error-known {worst distance from 1.10 V in mV} -body {
    format %.3f [::poprail::trim::error_mv {1.105 1.090 1.098}]
} -result 10.000

test error-orders {the worst is found in either order} -body {
    list [format %.3f [::poprail::trim::error_mv {1.090 1.105}]] [format %.3f [::poprail::trim::error_mv {1.105 1.090}]]
} -result {10.000 10.000}

test error-sign {a threshold below the target counts as much as one above} -body {
    list [format %.3f [::poprail::trim::error_mv {1.080}]] [format %.3f [::poprail::trim::error_mv {1.120}]]
} -result {20.000 20.000}

test error-garbled {a threshold that is not a number fails} -body {
    ::poprail::trim::error_mv {1.10 none}
} -returnCodes error -match glob -result {*not a number}

test error-empty {no threshold fails} -body {
    ::poprail::trim::error_mv {}
} -returnCodes error -match glob -result {*no figure*}

cleanupTests
