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

    # untrimmed threshold
    {*}$part temp 27
    {*}$part code 16
    set untrimmed [::poprail::bench::measured_threshold $part 0.95 1.30]

    # production trim at 27 C
    set code [::poprail::trim::run $part]

    # trimmed threshold over temperature
    # (27 C near the target, 0 and 70 C near the 27 C figure)
    {*}$part temp 27
    set typical [::poprail::bench::threshold_near $part $::poprail::trim::target]
    set thresholds [list $typical]
    ::poprail::bench::figure vrise_27c_v $typical
    foreach temp {0 70} {
        {*}$part temp $temp
        set threshold [::poprail::bench::threshold_near $part $typical]
        lappend thresholds $threshold
        ::poprail::bench::figure vrise_${temp}c_v $threshold
    }
    ::poprail::spice::stop $session

    ::poprail::bench::figure untrimmed_v  $untrimmed
    ::poprail::bench::figure code         $code
    ::poprail::bench::figure code_margin  [::poprail::trim::margin $code]
    ::poprail::bench::figure error_mv     [::poprail::trim::error_mv $thresholds]
}
