# ==============================================================================
# tester.tcl  tester steps on a simulated detector
# ==============================================================================
# The part is one ngspice session on a deck that forces VSTORE through the
# source vforce and drives each TRIM pin through rtrimNh (to VSTORE) and
# rtrimNl (to VSS). Every step powers the part up from 0 V, as a tester does
# after contact, so each probe starts from the same state.

namespace eval ::poprail::tester {
    variable supply  1.20     ;# V, power-on level
    variable poweron 10e-6    ;# s, power-on ramp
    variable ready   100e-6   ;# s, end of the power-on hold (READY by 68 us at ss_cold)
    variable clear   0.80     ;# V, below the lowest falling threshold
    variable dwell   5e-6     ;# s, hold at the clear level and at the end
    variable fast    10e3     ;# V/s, ramp between levels
    variable slow    0.5e3    ;# V/s, ramp through a threshold
    variable open    1e12     ;# ohm, a fuse-bank output that is off
    variable drive   100e3    ;# ohm, a fuse-bank output that is on
    variable maxstep 0.1u     ;# s, largest time step of a probe (0.3 us stalled)
}

# Returns the command prefix of a part on an open session.
proc ::poprail::tester::part {session folder} {
    return [list ::poprail::tester::call $session $folder]
}

proc ::poprail::tester::call {session folder operation args} {
    switch -- $operation {
        code    { return [code $session {*}$args] }
        temp    { return [::poprail::spice::send $session "option temp=[lindex $args 0]"] }
        read    { return [read $session $folder {*}$args] }
        rising  { return [rising $session $folder {*}$args] }
        default { error "a part has no operation '$operation'" }
    }
}

proc ::poprail::tester::code {session value} {
    variable open
    variable drive
    if {![string is integer -strict $value] || $value < 0 || $value > 31} {
        error "trim code $value lies outside 0 to 31"
    }
    foreach bit {4 3 2 1 0} {
        set high [expr {($value >> $bit) & 1}]
        ::poprail::spice::send $session "alter @rtrim${bit}h\[resistance\] = [expr {$high ? $drive : $open}]"
        ::poprail::spice::send $session "alter @rtrim${bit}l\[resistance\] = [expr {$high ? $open : $drive}]"
    }
}

# The forced VSTORE of one probe: power-up, clear, fast ramp to 'start', slow
# ramp to 'stop', hold. Returns the PWL points and the time the slow ramp begins.
proc ::poprail::tester::profile {start stop} {
    variable supply
    variable poweron
    variable ready
    variable clear
    variable dwell
    variable fast
    variable slow
    set points [list 0 0 $poweron $supply $ready $supply]
    set time [expr {$ready + ($supply - $clear) / $fast}]
    lappend points $time $clear
    set time [expr {$time + $dwell}]
    lappend points $time $clear
    set time [expr {$time + abs($start - $clear) / $fast}]
    lappend points $time $start
    set begin $time
    set time [expr {$time + abs($stop - $start) / $slow}]
    lappend points $time $stop
    set time [expr {$time + $dwell}]
    lappend points $time $stop
    return [list $points $begin $time]
}

proc ::poprail::tester::apply {session folder start stop} {
    lassign [profile $start $stop] points begin end
    ::poprail::spice::send $session "alter @vforce\[pwl\] = \[ $points \]"
    variable maxstep
    set data [::poprail::spice::transient $session 100n $end $maxstep {v(vstore) v(pgood)} [file join $folder probe.txt]]
    return [list $data $begin]
}

# PGOOD after a slow ramp to 'level': 1 when high, 0 when low.
proc ::poprail::tester::read {session folder level} {
    variable slow
    set start [expr {$level - 0.04}]
    lassign [apply $session $folder $start $level] data
    set supply [::poprail::wave::column $data v(vstore)]
    set output [::poprail::wave::column $data v(pgood)]
    return [expr {[lindex $output end] > 0.5 * [lindex $supply end]}]
}

# Rising threshold on a ramp from 'low' to 'high' at the given rate. Empty when
# PGOOD was already high at 'low' or never rose.
proc ::poprail::tester::rising {session folder low high {rate {}}} {
    variable slow
    set saved $slow
    if {$rate ne {}} {
        set slow $rate
    }
    try {
        lassign [apply $session $folder $low $high] data begin
    } finally {
        set slow $saved
    }
    set times  [::poprail::wave::column $data time]
    set supply [::poprail::wave::column $data v(vstore)]
    set output [::poprail::wave::column $data v(pgood)]
    if {[::poprail::wave::value_at $times $output $begin] > 0.5 * [::poprail::wave::value_at $times $supply $begin]} {
        return {}
    }
    return [::poprail::wave::threshold $times $supply $output $begin]
}
