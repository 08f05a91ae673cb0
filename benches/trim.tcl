# ==============================================================================
# trim.tcl  production trim and threshold over temperature
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::bench {}

::poprail::bench::main {
    set folder  [::poprail::bench::folder]
    set session [::poprail::bench::session detector "trim bench on the detector" {} \
        [::poprail::bench::detector_body 16]]
    set part [::poprail::tester::part $session $folder]

    # production trim at 27 C
    {*}$part temp 27
    set code [::poprail::trim::run $part]
    set typical [::poprail::bench::threshold_near $part $::poprail::trim::target]
    set thresholds [list $typical]
    ::poprail::bench::figure vrise_27c_v $typical

    # untrimmed threshold, looked for first where the trimmed one puts code 16
    {*}$part code 16
    set estimate [expr {$typical + ($code - 16) * $::poprail::trim::step}]
    set untrimmed [::poprail::bench::threshold_around $part $estimate 0.95 1.30]
    {*}$part code $code

    # trimmed threshold at 0 and 70 C, near the 27 C figure
    foreach temp {0 70} {
        {*}$part temp $temp
        set threshold [::poprail::bench::threshold_near $part $typical]
        lappend thresholds $threshold
        ::poprail::bench::figure vrise_${temp}c_v $threshold
    }
    ::poprail::spice::stop $session

    # limiter knee at the trimmed code, a second deck of the same run
    set session [::poprail::bench::session knee "limiter knee at the trimmed code" {} \
        [::poprail::knee::body [::poprail::bench::trim_lines $code vstore]]]
    set knee [::poprail::knee::run $session $folder]
    ::poprail::spice::stop $session
    ::poprail::bench::figure knee_v $knee

    ::poprail::bench::figure untrimmed_v  $untrimmed
    ::poprail::bench::figure code         $code
    ::poprail::bench::figure code_margin  [::poprail::trim::margin $code]
    ::poprail::bench::figure error_mv     [::poprail::trim::error_mv $thresholds]
}
