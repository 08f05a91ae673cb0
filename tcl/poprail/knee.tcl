# ==============================================================================
# knee.tcl  shunt limiter knee on a forced rail
# ==============================================================================

namespace eval ::poprail::knee {
    variable current 250e-6    ;# A, shunt current that defines the knee
    variable supply  1.20      ;# V, power-on level
    variable poweron 10e-6     ;# s, power-on ramp
    variable hold    150e-6    ;# s, end of the power-on hold, past READY and HOLD
    variable low     1.35      ;# V, start of the slow ramp
    variable high    1.52      ;# V, end of the slow ramp
    variable rate    1e3       ;# V/s, slow ramp through the knee
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The core, the limiter and the load switch on a rail forced through 10 ohm,
# with the wire loads of the macro top between core and limiter. The time
# step stalled on the rail at the ramp's start with the default truncation
# tolerance, so it is tightened. 'pins'
# drives the TRIM pins (no lines leaves them open). The rail is held at the
# power-on level until READY has released the loop and the start-up clamp,
# then ramps slowly through the knee. The ramp lags the loop by a few
# microseconds, so the knee reads a few millivolts high.
proc ::poprail::knee::body {pins} {
    variable supply
    variable poweron
    variable hold
    variable low
    variable high
    set profile [list 0 0 $poweron $supply $hold $supply [expr {$hold + 10e-6}] $low [end] $high]
    return [string map [list @PROFILE@ $profile @PINS@ $pins] {
.option trtol=1
vforce   force  0      pwl(@PROFILE@)
rprobe   force  vstore 10
vpin     vstore pin    0
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlimit   pin    0 vref ltap ilim ready limit
xlsw     vstore 0 vload pgood ready lsw
xcw_pgood pgood 0 cparasitic c=10f
xcw_ready ready 0 cparasitic c=10f
xcw_vref  vref  0 cparasitic c=15f
xcw_ilim  ilim  0 cparasitic c=15f
@PINS@
}]
}

# Time at which the slow ramp ends.
proc ::poprail::knee::end {} {
    variable hold
    variable low
    variable high
    variable rate
    return [expr {$hold + 10e-6 + ($high - $low) / $rate}]
}

# Runs the deck of an open session and returns its knee.
proc ::poprail::knee::run {session folder} {
    set path [file join $folder knee.txt]
    set data [::poprail::spice::transient $session 100n [end] 2u {v(pin) vpin#branch} $path uic]
    variable hold
    return [level [::poprail::wave::column $data time] [::poprail::wave::column $data v(pin)] \
        [::poprail::wave::column $data vpin#branch] [expr {$hold + 10e-6}]]
}

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

# Rail voltage where the limiter's current first rises through 'target'
# after 'from', interpolated. The current must lie below it at 'from'.
proc ::poprail::knee::level {times volts currents from {target {}}} {
    variable current
    if {$target eq {}} {
        set target $current
    }
    set count [llength $times]
    if {$count < 2 || [llength $volts] != $count || [llength $currents] != $count} {
        error "knee needs at least two points of time, rail and current"
    }
    foreach list [list $times $volts $currents] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "knee point '$value' is not a number"
            }
        }
    }
    set start [::poprail::wave::value_at $times $currents $from]
    if {$start >= $target} {
        error "the limiter takes $start A at the start of the ramp, above the knee's $target A"
    }
    set time [::poprail::wave::crossing $times $currents $target rise $from]
    if {$time eq {}} {
        error "the limiter's current never reached $target A"
    }
    return [::poprail::wave::value_at $times $volts $time]
}
