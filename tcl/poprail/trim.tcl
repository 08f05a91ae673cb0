# ==============================================================================
# trim.tcl  production trim of the PGOOD threshold
# ==============================================================================
# A part is a command prefix that takes the operations of tester.tcl: code N,
# temp CELSIUS, read LEVEL (PGOOD after a slow ramp to LEVEL, 1 or 0) and
# rising LOW HIGH (the rising threshold on a slow ramp). Codes run from 0, the
# highest threshold, to 31, the lowest.

namespace eval ::poprail::trim {
    variable target 1.10      ;# V, rising threshold after trim
    variable step   0.0103    ;# V, nominal threshold step of one code
    variable bits   5
    variable temp   27        ;# C, trim temperature
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Five reads set the bits from the top. A trial code whose PGOOD is still low
# at the target has its threshold above the target, so its bit is kept.
# Returns the largest code whose threshold lies above the target, or 0.
proc ::poprail::trim::search {part} {
    variable target
    variable bits
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        {*}$part code $trial
        if {![{*}$part read $target]} {
            set code $trial
        }
    }
    return $code
}

# The sixth read compares the two codes that bracket the target. The code
# found lies above the target and the next one below it, so a PGOOD that is
# high half a step above the target means the code found is the nearer.
proc ::poprail::trim::nearer {part code} {
    variable target
    variable step
    variable bits
    set last [expr {(1 << $bits) - 1}]
    if {$code >= $last} {
        return $last
    }
    {*}$part code $code
    if {[{*}$part read [expr {$target + 0.5 * $step}]]} {
        return $code
    }
    return [expr {$code + 1}]
}

# The whole production step at the trim temperature. Leaves the part at the
# code found, which is what the fuse bank is then programmed with.
proc ::poprail::trim::run {part} {
    variable temp
    {*}$part temp $temp
    set code [nearer $part [search $part]]
    {*}$part code $code
    return $code
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Codes between the trimmed code and the nearer end of the range.
proc ::poprail::trim::margin {code} {
    variable bits
    set last [expr {(1 << $bits) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $last} {
        error "trim code '$code' lies outside 0 to $last"
    }
    return [expr {min($code, $last - $code)}]
}

# Largest distance of a list of thresholds from the target, in mV.
proc ::poprail::trim::error_mv {thresholds} {
    variable target
    set errors {}
    foreach threshold $thresholds {
        if {![string is double -strict $threshold]} {
            error "threshold '$threshold' is not a number"
        }
        lappend errors [expr {1e3 * abs($threshold - $target)}]
    }
    return [::poprail::wave::worst $errors max]
}
