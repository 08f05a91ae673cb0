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
# Block run
# ------------------------------------------------------------------------------

# A block run of known figures: 0.4 uA idle and 200 uA through a switch with
# a 5 mV drop (40 mS) on a 20 us hold at 1.20 V, a limiter of 2 mA, knee
# 1.44 V and width 2 mV on a 1 mV/us ramp from 1.30 to 1.50 V, PGOOD falling
# at 0.97 V on a 1 mV/us fall and rising 2 us after VSTORE passes 1.10 V on a
# 10 mV/us rise.
proc block_run {} {
    set columns {time v(vstore) v(pgood) v(vload2) vsupply#branch vlimit#branch vswitch#branch}
    set data [dict create]
    foreach name $columns {
        dict set data $name {}
    }
    set pgood 1
    set step 0.1e-6
    for {set i 0} {$i <= 6200} {incr i} {
        set t [expr {$i * $step}]
        if {$t <= 150e-6} {
            set v 1.2
        } elseif {$t <= 160e-6} {
            set v [expr {1.2 + 0.1 * ($t - 150e-6) / 10e-6}]
        } elseif {$t <= 360e-6} {
            set v [expr {1.30 + 1e3 * ($t - 160e-6)}]
        } elseif {$t <= 370e-6} {
            set v [expr {1.50 - 0.45 * ($t - 360e-6) / 10e-6}]
        } elseif {$t <= 570e-6} {
            set v [expr {1.05 - 1e3 * ($t - 370e-6)}]
        } else {
            set v [expr {0.85 + 10e3 * ($t - 570e-6)}]
        }
        if {$t > 370e-6 && $t <= 570e-6 && $v < 0.97} {
            set pgood 0
        }
        if {$t > 570e-6 && $v >= 1.12} {
            set pgood 1
        }
        set switch [expr {$t <= 150e-6 ? 200e-6 : 0.0}]
        set limiter [::poprail::model::shunt {2e-3 1.44 2e-3} $v]
        dict lappend data time $t
        dict lappend data v(vstore) $v
        dict lappend data v(pgood) [expr {$pgood * $v}]
        dict lappend data v(vload2) [expr {$v - ($t <= 150e-6 ? 5e-3 : 0.0)}]
        dict lappend data vsupply#branch [expr {-(0.4e-6 + $switch + $limiter)}]
        dict lappend data vlimit#branch $limiter
        dict lappend data vswitch#branch $switch
    }
    return $data
}

proc block_settings {} {
    dict create sink 20e-6 spacing 0.010 hold {130e-6 150e-6} ramp {160e-6 360e-6} rise 10e3
}

test blocks-known {figures of a block run of known figures} -body {
    set figures [::poprail::model::block_figures [block_run] 1.10 [block_settings]]
    set points [dict get $figures limiter]
    set centre [lindex $points 1 0]
    list [near [dict get $figures idle] 0.4e-6 2e-9] [near [dict get $figures gon] 0.04 1e-4] \
        [near [dict get $figures vfall] 0.97 1e-3] [near [dict get $figures delay] 2e-6 0.2e-6] \
        [near [lindex $points 1 1] 20e-6 0.5e-6] [near [lindex $points 2 0] [expr {$centre + 0.010}] 1e-9] \
        [near [lindex $points 0 1] [::poprail::model::shunt {2e-3 1.44 2e-3} [lindex $points 0 0]] 1e-7]
} -result {1 1 1 1 1 1 1}

test blocks-fit {the limiter's levels of a block run give back its logistic} -body {
    set figures [::poprail::model::block_figures [block_run] 1.10 [block_settings]]
    lassign [::poprail::model::logistic [dict get $figures limiter]] imax knee width
    list [near $imax 2e-3 0.1e-3] [near $knee 1.44 1e-3] [near $width 2e-3 0.2e-3]
} -result {1 1 1}

test blocks-setting {a missing setting fails} -body {
    ::poprail::model::block_figures [block_run] 1.10 [dict remove [block_settings] rise]
} -returnCodes error -match glob -result {*setting rise*}

test blocks-column {a missing column fails} -body {
    ::poprail::model::block_figures [dict remove [block_run] vlimit#branch] 1.10 [block_settings]
} -returnCodes error -match glob -result {no vector vlimit#branch*}

test blocks-early {a rise below the rising threshold fails} -body {
    ::poprail::model::block_figures [block_run] 1.15 [block_settings]
} -returnCodes error -match glob -result {*below the rising threshold*}

test stage-ics {initial stage voltages of the rectifier at 1.20 V} -body {
    ::poprail::bench::stage_ics xdut 1.2
} -result {.ic v(xdut.v1)=0.3000 v(xdut.v2)=0.6000 v(xdut.v3)=0.9000 v(xdut.a1)=0.3000 v(xdut.b1)=0.0000 v(xdut.a2)=0.6000 v(xdut.b2)=0.3000 v(xdut.a3)=0.9000 v(xdut.b3)=0.6000 v(xdut.a4)=1.2000 v(xdut.b4)=0.9000}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

# 200 pF in series with 5 ohm at 100 MHz: Z = 5 - j7.958 ohm
test series-known {capacitance and resistance of a known series RC} -body {
    set x [expr {1.0 / (2 * acos(-1) * 100e6 * 200e-12)}]
    set magnitude [expr {25.0 + $x * $x}]
    lassign [::poprail::model::series 100e6 [expr {5.0 / $magnitude}] [expr {$x / $magnitude}]] cap esr
    list [near $cap 200e-12 1e-15] [near $esr 5.0 1e-9]
} -result {1 1}

test series-inductive {an inductive admittance fails} -body {
    ::poprail::model::series 100e6 0.01 -0.1
} -returnCodes error -match glob -result {*no capacitance*}

test series-garbled {a garbled admittance fails} -body {
    ::poprail::model::series 100e6 0.0x1 0.1
} -returnCodes error -match glob -result {*not a number*}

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
