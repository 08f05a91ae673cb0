# ==============================================================================
# loop.tcl  loop gain margins and kick response
# ==============================================================================

namespace eval ::poprail::loop {}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Margins of a loop gain T given as real and imaginary parts over rising
# frequencies, in the sign of a negative-feedback loop (critical point -1).
# Returns a dict of dc (T at the first point, real part), peak (largest |T|),
# gain_margin_db (-20 log10 of peak), crossing (first frequency where |T|
# falls through 1, or empty) and phase_margin_deg (180 + phase of T there,
# or empty when |T| never reaches 1).
proc ::poprail::loop::margins {frequencies real imaginary} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $real] != $count || [llength $imaginary] != $count} {
        error "loop gain needs at least two points with a real and imaginary part each"
    }
    set previous {}
    set peak 0.0
    set crossing {}
    set margin {}
    foreach frequency $frequencies re $real im $imaginary {
        foreach value [list $frequency $re $im] {
            if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
                error "loop gain point '$value' is not a number"
            }
        }
        if {$previous ne {} && $frequency <= [lindex $previous 0]} {
            error "loop gain frequencies do not rise at $frequency Hz"
        }
        set magnitude [expr {hypot($re, $im)}]
        set peak [expr {max($peak, $magnitude)}]
        if {$crossing eq {} && $previous ne {}} {
            lassign $previous lastFrequency lastMagnitude lastRe lastIm
            if {$lastMagnitude >= 1.0 && $magnitude < 1.0} {
                set share [expr {($lastMagnitude - 1.0) / ($lastMagnitude - $magnitude)}]
                set crossing [expr {$lastFrequency * pow($frequency / $lastFrequency, $share)}]
                set phase [expr {atan2($lastIm + $share * ($im - $lastIm), $lastRe + $share * ($re - $lastRe))}]
                set margin [expr {180.0 + 180.0 / acos(-1) * $phase}]
                if {$margin > 180.0} {
                    set margin [expr {$margin - 360.0}]
                }
            }
        }
        set previous [list $frequency $magnitude $re $im]
    }
    if {$peak <= 0.0} {
        error "loop gain is zero at every frequency"
    }
    return [dict create dc [lindex $real 0] peak $peak \
        gain_margin_db [expr {-20.0 * log10($peak)}] crossing $crossing phase_margin_deg $margin]
}

# ------------------------------------------------------------------------------
# Kick response
# ------------------------------------------------------------------------------

# Response of a node to a kick between 'start' and 'stop', judged up to
# 'until', against its level 'final' before the kick. Returns a dict of
# excursion_pct (largest distance from final during the kick, as a share of
# final), overshoot_pct (largest distance on the other side of final after
# the kick, as a share of the excursion) and settle (time after 'stop' to
# stay within 'band' of final).
proc ::poprail::loop::kick {times values final start stop until {band 0.01}} {
    if {![string is double -strict $final] || $final == 0} {
        error "kick needs a level before it, not '$final'"
    }
    if {$stop <= $start || $until <= $stop} {
        error "kick from $start to $stop judged until $until is out of order"
    }
    set during [::poprail::wave::window $times $values $start $stop]
    set excursion 0.0
    foreach value $during {
        if {abs($value - $final) > abs($excursion)} {
            set excursion [expr {$value - $final}]
        }
    }
    if {abs($excursion) < $band * abs($final)} {
        error "the kick moved the node by less than its settling band"
    }
    set after [::poprail::wave::window $times $values $stop $until]
    set overshoot 0.0
    foreach value $after {
        set opposite [expr {-($value - $final) * ($excursion > 0 ? 1 : -1)}]
        set overshoot [expr {max($overshoot, $opposite)}]
    }
    set keptTimes {}
    set keptValues {}
    foreach time $times value $values {
        if {$time <= $until} {
            lappend keptTimes $time
            lappend keptValues $value
        }
    }
    set settle [::poprail::wave::settle $keptTimes $keptValues $final $band $stop]
    if {$settle eq {}} {
        error "the node did not settle within the band after the kick"
    }
    return [dict create \
        excursion_pct [expr {100.0 * abs($excursion / $final)}] \
        overshoot_pct [expr {100.0 * $overshoot / abs($excursion)}] \
        settle $settle]
}

# ------------------------------------------------------------------------------
# Operating point from a settled transient
# ------------------------------------------------------------------------------

# .nodeset lines for every node voltage at the last point of an ASCII raw file
# that ngspice's write has made. Nodes inside the kit's device models (names
# with '#') are left to the solver.
proc ::poprail::loop::nodesets {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set lines [split [string map {\r {}} [read $channel]] \n]
    close $channel

    set variables {}
    set points {}
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variables]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
    }
    set start [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$variables eq {} || $points eq {} || $start < 0 || $values < 0 || $variables < 2 || $points < 1} {
        error "raw file $path is not an ASCII raw file with variables and points"
    }
    if {$values - $start - 1 != $variables} {
        error "raw file $path lists [expr {$values - $start - 1}] variables, not $variables"
    }
    set names {}
    foreach line [lrange $lines $start+1 $values-1] {
        lassign [split [string trim $line] \t] index name kind
        if {$index != [llength $names] / 2 || $name eq {}} {
            error "raw file $path: variable line '$line' is out of order"
        }
        lappend names $name $kind
    }

    set fields [regexp -all -inline {\S+} [join [lrange $lines $values+1 end] " "]]
    if {[llength $fields] != $points * ($variables + 1)} {
        error "raw file $path holds [llength $fields] values, not $points points of $variables"
    }
    set last [lrange $fields end-[expr {$variables - 1}] end]
    set result {}
    foreach {name kind} $names value $last {
        if {![string is double -strict $value]} {
            error "raw file $path: '$value' is not a number"
        }
        if {$kind eq "voltage" && [string first # $name] < 0 && [regexp {^v\(.+\)$} $name]} {
            lappend result ".nodeset $name=$value"
        }
    }
    if {$result eq {}} {
        error "raw file $path holds no node voltage"
    }
    return [join $result \n]
}
