# ==============================================================================
# model.tcl  fits of the behavioural model's parameters
# ==============================================================================

namespace eval ::poprail::model {}

proc ::poprail::model::numbers {points count what} {
    if {[llength $points] != $count} {
        error "$what needs $count points, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "$what: '$point' is not a pair"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "$what: '$value' is not a number"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Rectifier
# ------------------------------------------------------------------------------

# Coefficients c0, c1 and c2 of the quadratic through three points {x y}.
proc ::poprail::model::quadratic {points} {
    numbers $points 3 "a quadratic"
    lassign $points first second third
    lassign $first  x1 y1
    lassign $second x2 y2
    lassign $third  x3 y3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} {
        error "a quadratic needs three distinct abscissae, not $x1, $x2 and $x3"
    }

    # divided differences
    set d12  [expr {($y2 - $y1) / double($x2 - $x1)}]
    set d23  [expr {($y3 - $y2) / double($x3 - $x2)}]
    set c2   [expr {($d23 - $d12) / double($x3 - $x1)}]
    set c1   [expr {$d12 - $c2 * ($x1 + $x2)}]
    set c0   [expr {$y1 - $c1 * $x1 - $c2 * $x1 * $x1}]
    return [list $c0 $c1 $c2]
}

proc ::poprail::model::polynomial {coefficients x} {
    lassign $coefficients c0 c1 c2
    return [expr {$c0 + $c1 * $x + $c2 * $x * $x}]
}

# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

# Largest current, knee and width of the logistic
#   i = imax / (1 + exp(-(v - knee) / width))
# through three points {v i} at equal steps of v, with i rising. With
# r = imax / i - 1, ln r falls linearly in v, so r2^2 = r1 r3, which fixes
# imax, and the slope and the middle point give the width and the knee.
proc ::poprail::model::logistic {points} {
    numbers $points 3 "a logistic"
    lassign $points first second third
    lassign $first  v1 i1
    lassign $second v2 i2
    lassign $third  v3 i3
    set step [expr {$v2 - $v1}]
    if {$step <= 0 || abs(($v3 - $v2) - $step) > 1e-6 * $step} {
        error "a logistic needs three rising levels at equal steps, not $v1, $v2 and $v3"
    }
    if {!($i1 > 0 && $i2 > $i1 && $i3 > $i2)} {
        error "a logistic needs rising positive currents, not $i1, $i2 and $i3"
    }

    set a [expr {1.0 / $i1}]
    set b [expr {1.0 / $i2}]
    set c [expr {1.0 / $i3}]
    set denominator [expr {$b * $b - $a * $c}]
    if {abs($denominator) <= 1e-12 * $a * $c} {
        error "no logistic passes through currents $i1, $i2 and $i3"
    }
    set imax [expr {(2 * $b - $a - $c) / $denominator}]
    if {!($imax > $i3)} {
        error "no logistic passes through currents $i1, $i2 and $i3"
    }
    set r1 [expr {$imax / $i1 - 1}]
    set r2 [expr {$imax / $i2 - 1}]
    set width [expr {$step / log($r1 / $r2)}]
    set knee  [expr {$v2 + $width * log($r2)}]
    return [list $imax $knee $width]
}

proc ::poprail::model::shunt {parameters v} {
    lassign $parameters imax knee width
    return [expr {$imax / (1 + exp(-($v - $knee) / $width))}]
}

# ------------------------------------------------------------------------------
# Block run
# ------------------------------------------------------------------------------

# Figures of the model testbench's block run, from its waveform: the
# limiter's current at three levels 'spacing' apart around the level where it
# sinks 'sink' on the ramp (start and end times in 'ramp'), the idle current
# and the switch conductance over the 'hold' window at 1.20 V, the falling
# threshold on the slow fall after the ramp and the delay of PGOOD behind
# 'rising' on the rise at 'rise' V/s. The switch carries its load from its
# own supply source, so the idle current is the rest of the supply's.
proc ::poprail::model::block_figures {data rising settings} {
    foreach key {sink spacing hold ramp rise} {
        if {![dict exists $settings $key]} {
            error "the block figures need the setting $key"
        }
        set $key [dict get $settings $key]
    }
    set times   [::poprail::wave::column $data time]
    set supply  [::poprail::wave::column $data v(vstore)]
    set share   [::poprail::wave::ratio [::poprail::wave::column $data v(pgood)] $supply]
    set total   [::poprail::wave::column $data vsupply#branch]
    set limiter [::poprail::wave::column $data vlimit#branch]
    set switch  [::poprail::wave::column $data vswitch#branch]
    set load    [::poprail::wave::column $data v(vload2)]
    lassign $hold from to
    lassign $ramp start end

    # limiter levels, read on the ramp
    set middle [::poprail::wave::crossing $times $limiter $sink rise $start]
    if {$middle eq {} || $middle > $end} {
        error "the limiter's current did not reach [expr {1e6 * $sink}] uA on the ramp"
    }
    set centre [::poprail::wave::value_at $times $supply $middle]
    set points {}
    foreach level [list [expr {$centre - $spacing}] $centre [expr {$centre + $spacing}]] {
        set at [::poprail::wave::crossing $times $supply $level rise $start]
        if {$at eq {} || $at > $end} {
            error "the ramp did not reach $level V"
        }
        lappend points [list $level [::poprail::wave::value_at $times $limiter $at]]
    }

    # idle current and switch
    if {[::poprail::wave::value_at $times $share $to] < 0.9} {
        error "PGOOD is low at the end of the hold"
    }
    set carried [::poprail::wave::mean $times $switch $from $to]
    set idle [expr {-[::poprail::wave::mean $times $total $from $to] - $carried}]
    set drop [expr {[::poprail::wave::mean $times $supply $from $to] - [::poprail::wave::mean $times $load $from $to]}]
    if {!($drop > 0) || !($carried > 0)} {
        error "the loaded switch shows no drop or no current ($drop V, $carried A)"
    }
    set gon [expr {$carried / $drop}]

    # thresholds
    set down [::poprail::wave::crossing $times $share 0.5 fall $end]
    if {$down eq {}} {
        error "PGOOD did not fall on the slow ramp"
    }
    set vfall [::poprail::wave::value_at $times $supply $down]
    set up [::poprail::wave::crossing $times $share 0.5 rise $down]
    if {$up eq {}} {
        error "PGOOD did not rise on the fast ramp"
    }
    set delay [expr {([::poprail::wave::value_at $times $supply $up] - $rising) / $rise}]
    if {!($delay > 0)} {
        error "PGOOD rose [expr {-1e3 * $delay * $rise}] mV below the rising threshold on the fast ramp"
    }
    return [dict create limiter $points idle $idle gon $gon vfall $vfall delay $delay]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ::poprail::model::error_pct {model reference} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$reference == 0} {
        error "no error against a reference of zero"
    }
    return [expr {100.0 * abs($model - $reference) / abs($reference)}]
}

# Mean of the last 'window' seconds of a waveform, when its span over that
# window is at most 'span'; empty while it still moves.
proc ::poprail::model::settled {times values window span} {
    set end  [lindex $times end]
    set from [expr {$end - $window}]
    if {$from < [lindex $times 0]} {
        error "the waveform is shorter than the window of $window s"
    }
    if {[::poprail::wave::peak_to_peak $times $values $from $end] > $span} {
        return {}
    }
    return [::poprail::wave::mean $times $values $from $end]
}

# Capacitance and series resistance of a capacitor from its admittance
# G + jB at one frequency.
proc ::poprail::model::series {frequency conductance susceptance} {
    foreach value [list $frequency $conductance $susceptance] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {!($frequency > 0) || !($susceptance > 0)} {
        error "no capacitance in an admittance of $conductance + j$susceptance S at $frequency Hz"
    }
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    set resistance [expr {$conductance / $magnitude}]
    set reactance  [expr {$susceptance / $magnitude}]
    return [list [expr {1.0 / (2 * acos(-1) * $frequency * $reactance)}] $resistance]
}
