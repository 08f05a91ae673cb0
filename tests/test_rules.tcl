# ==============================================================================
# test_rules.tcl  tests of the layout rule script on known layouts
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set folder [file join $root build rule_cases]

# Returns the exit code of rules.py and its last line
proc rules {args} {
    global python root
    set status 0
    if {[catch {exec $python [file join $root layout rules.py] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# ------------------------------------------------------------------------------
# Known layouts
# ------------------------------------------------------------------------------
file delete -force $folder
exec $python [file join $root tests cases make_rule_layouts.py] $folder

set expected {
    clean_lu_near               0
    clean_lu_in_well            0
    clean_m1_wide               0
    clean_m1_narrow             0
    clean_m1_short_run          0
    clean_m2_wide               0
    clean_m2_huge               0
    clean_tm2_wide              0
    fail_lu_far                 1
    fail_lu_tie_without_contact 1
    fail_m1_wide                1
    fail_m2_wide                1
    fail_m2_huge                1
    fail_tm2_wide               1
}
dict for {case status} $expected {
    test rules-$case "rules.py on $case" -body {
        lindex [rules [file join $folder $case.gds]] 0
    } -result $status
}

test rules-every-case-written "the generator writes every expected case and no other" -body {
    lsort [lmap path [glob -directory $folder *.gds] {file rootname [file tail $path]}]
} -result [lsort [dict keys $expected]]

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
test rules-missing "a missing layout fails" -body {
    lindex [rules [file join $folder absent.gds]] 0
} -result 2

test rules-garbled "a file that is no GDS fails" -setup {
    set path [makeFile "not a layout" garbled.gds]
} -body {
    lindex [rules $path] 0
} -cleanup {
    removeFile garbled.gds
} -result 2

test rules-no-argument "no layout named fails" -body {
    lindex [rules] 0
} -result 2

cleanupTests
