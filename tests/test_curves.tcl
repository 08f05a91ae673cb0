# ==============================================================================
# test_curves.tcl  tests of the curve generator's data checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] curves_test_[pid]]

# Runs the generator on the model curve alone, from a case folder in place
# of a model run. Returns its exit status, the last line it printed and the
# files that it wrote.
proc model_curve {case} {
    set out [file join $::build $case]
    file delete -force $out
    file mkdir $out
    set status 0
    if {[catch {exec tclsh [file join $::root doc curves.tcl] -out $out -runs [file join $::build runs] \
            -only model -from model_tt=[file join $::root tests cases $case] 2>@1} text]} {
        set status 1
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
    set last [lindex $lines end]
    return [list $status $last [lsort [glob -nocomplain -tails -directory $out *]]]
}

test curves-good {a good charge file gives the model curve and its record} -body {
    lassign [model_curve curves_model] status last files
    list $status $files
} -result {0 {curve_model_charge.png curves.txt}}

test curves-garbled {a number with a letter in it stops the curve} -body {
    model_curve curves_model_garbled
} -result {1 {curves: waveform file */curves_model_garbled/charge.txt, line 10: '1.25O0000000e+00' is not a number} {}} -match glob

test curves-short {a short line stops the curve} -body {
    model_curve curves_model_short
} -result {1 {curves: waveform file */curves_model_short/charge.txt, line 4: 3 fields, not 4} {}} -match glob

test curves-missing {a run folder without its data file stops the curve} -body {
    model_curve curves_nothing
} -result {1 {curves: no waveform file */curves_nothing/charge.txt} {}} -match glob

file delete -force $build
cleanupTests
