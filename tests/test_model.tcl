# ==============================================================================
# test_model.tcl  tests of the model fits and the compiled model
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root tcl]
package require poprail

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Rectifier quadratic
# ------------------------------------------------------------------------------

# y = 40 - 3 x - 1.5 x^2 (uA) at the fit levels
proc parabola {x} {
    expr {40.0 - 3.0 * $x - 1.5 * $x * $x}
}

test quadratic-known {coefficients of a known parabola} -body {
    set points {}
    foreach x {0.6 0.9 1.5} {
        lappend points [list $x [parabola $x]]
    }
    lassign [::poprail::model::quadratic $points] c0 c1 c2
    list [near $c0 40.0 1e-9] [near $c1 -3.0 1e-9] [near $c2 -1.5 1e-9]
} -result {1 1 1}

test quadratic-order {the points may come in any order} -body {
    set points {}
    foreach x {1.5 0.6 0.9} {
        lappend points [list $x [parabola $x]]
    }
    set coefficients [::poprail::model::quadratic $points]
    near [::poprail::model::polynomial $coefficients 1.2] [parabola 1.2] 1e-9
} -result 1

test quadratic-count {two points are not enough} -body {
    ::poprail::model::quadratic {{0.6 38.0} {0.9 37.0}}
} -returnCodes error -match glob -result {*needs 3 points*}

test quadratic-garbled {a field that is not a number fails} -body {
    ::poprail::model::quadratic {{0.6 38.0} {0.9 3x.0} {1.5 35.0}}
} -returnCodes error -match glob -result {*not a number*}

test quadratic-repeated {a repeated level fails} -body {
    ::poprail::model::quadratic {{0.6 38.0} {0.6 37.0} {1.5 35.0}}
} -returnCodes error -match glob -result {*distinct*}

# ------------------------------------------------------------------------------
# Limiter logistic
# ------------------------------------------------------------------------------

# 3.5 mA, knee 1.4425 V, width 3.8 mV, near the limiter at tt
proc logistic_points {} {
    set points {}
    foreach v {1.40 1.45 1.50} {
        lappend points [list $v [::poprail::model::shunt {3.5e-3 1.4425 3.8e-3} $v]]
    }
    return $points
}

test logistic-known {largest current, knee and width of a known logistic} -body {
    lassign [::poprail::model::logistic [logistic_points]] imax knee width
    list [near $imax 3.5e-3 1e-9] [near $knee 1.4425 1e-6] [near $width 3.8e-3 1e-8]
} -result {1 1 1}

test logistic-falling {currents that fall with the level fail} -body {
    lassign [logistic_points] first second third
    ::poprail::model::logistic [list [list 1.40 [lindex $third 1]] [list 1.45 [lindex $second 1]] \
        [list 1.50 [lindex $first 1]]]
} -returnCodes error -match glob -result {*rising positive currents*}

test logistic-steps {unequal steps fail} -body {
    ::poprail::model::logistic {{1.40 5e-8} {1.45 3e-3} {1.52 3.5e-3}}
} -returnCodes error -match glob -result {*equal steps*}

test logistic-missing {a missing point fails} -body {
    ::poprail::model::logistic {{1.40 5e-8} {1.45 3e-3}}
} -returnCodes error -match glob -result {*needs 3 points*}

# Currents that grow faster than an exponential bend the wrong way.
test logistic-none {currents that no logistic passes through fail} -body {
    ::poprail::model::logistic {{1.40 1e-3} {1.45 2e-3} {1.50 5e-3}}
} -returnCodes error -match glob -result {*no logistic*}

test logistic-exponential {a pure exponential has no largest current and fails} -body {
    ::poprail::model::logistic {{1.40 1e-3} {1.45 2e-3} {1.50 4e-3}}
} -returnCodes error -match glob -result {*no logistic*}

# ------------------------------------------------------------------------------
# Agreement and settling
# ------------------------------------------------------------------------------

test error-known {error of the model against the transistors} -body {
    list [format %.3f [::poprail::model::error_pct 36.0 40.0]] [format %.3f [::poprail::model::error_pct 44.0 40.0]] \
        [format %.1f [::poprail::model::error_pct 20.0 10.0]]
} -result {10.000 10.000 100.0}

test error-zero {a reference of zero fails} -body {
    ::poprail::model::error_pct 1.0 0.0
} -returnCodes error -match glob -result {*zero*}

test error-garbled {a figure that is not a number fails} -body {
    ::poprail::model::error_pct 36.0 {}
} -returnCodes error -match glob -result {*not a number*}

test settled-flat {mean of a rail that has settled} -body {
    set times {0 0.01 0.02 0.03 0.04}
    format %.4f [::poprail::model::settled $times {0.5 1.2 1.4230 1.4232 1.4234} 0.02 1e-3]
} -result 1.4232

test settled-moving {a rail that still moves is not settled} -body {
    ::poprail::model::settled {0 0.01 0.02 0.03 0.04} {0.5 1.2 1.40 1.42 1.44} 0.02 1e-3
} -result {}

test settled-short {a waveform shorter than the window fails} -body {
    ::poprail::model::settled {0 0.01} {0.5 1.2} 0.02 1e-3
} -returnCodes error -match glob -result {*shorter than the window*}

# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------

# With a flat rectifier of 10 uA at the fitted power, a quarter of that power
# delivers 5 uA, and the bias, the limiter and the switch are off.
test model-known {the compiled model's rectifier and its power scaling} -body {
    set folder [makeDirectory model_test]
    exec openvaf [file join $root model pop_rail.va] -o [file join $folder pop_rail.osdi] 2>@1
    set deck [file join $folder hold.sp]
    set channel [open $deck w]
    puts $channel "* model at a held rail"
    foreach {name pav} {full 100u quarter 25u} {
        puts $channel ".model $name pop_rail pav=$pav pfit=100u c0=10u c1=0 c2=0 ibias=0 ilim=1n gon=1e-12"
    }
    puts $channel "vfull a 0 1.2\nnfull a 0 la ga full\nrfull la 0 1meg"
    puts $channel "vquarter b 0 1.2\nnquarter b 0 lb gb quarter\nrquarter lb 0 1meg"
    puts $channel ".control\npre_osdi [file join $folder pop_rail.osdi]\nop\nprint vfull#branch vquarter#branch\n.endc\n.end"
    close $channel
    set text [exec ngspice -b $deck 2>@1]
    regexp {vfull#branch = (\S+)} $text -> full
    regexp {vquarter#branch = (\S+)} $text -> quarter
    list [near $full 10e-6 1e-9] [near $quarter 5e-6 1e-9]
} -cleanup {
    removeDirectory model_test
} -result {1 1}

cleanupTests
