# ==============================================================================
# tester.tcl  tester steps on a simulated detector
# ==============================================================================
# The part is one ngspice session on a deck that forces VSTORE through the
# source vforce and drives each TRIM pin through rtrimNh (to VSTORE) and
# rtrimNl (to VSS). As on a tester, the part is powered up once after contact
# and stays powered: each probe lowers VSTORE to the clear level, then ramps
# it back, and the transient is paused between probes so that the next probe
# continues from the same state. A change of temperature needs a new
# transient, so it powers the part up again.

namespace eval ::poprail::tester {
    variable supply   1.20     ;# V, power-on level
    variable poweron  10e-6    ;# s, power-on ramp
    variable ready    30e-6    ;# s, first check of READY during the power-up hold
    variable check    10e-6    ;# s, hold between checks of READY
    variable checks   12       ;# checks at most
    variable after    10e-6    ;# s, hold after READY
    variable clears   {0.88 0.80 0.76} ;# V, clear levels, tried from the top
    variable off      0.30     ;# V, power-cycle level when no clear level serves
    variable settle   10e-6    ;# s, hold at a clear level
    variable dwell    5e-6     ;# s, hold at the end of a probe
    variable fast     50e3     ;# V/s, ramp between levels
    variable near     5e3      ;# V/s, last 20 mV before a slow ramp
    variable slow     0.5e3    ;# V/s, ramp through a threshold
    variable approach 0.010    ;# V, slow ramp below a read level
    variable open     1e12     ;# ohm, a fuse-bank output that is off
    variable drive    100e3    ;# ohm, a fuse-bank output that is on
    variable maxstep  0.5u     ;# s, largest time step of a probe
    variable mark     0.9      ;# PGOOD that ends a ramp, share of its lowest level
    variable horizon  1.0      ;# s, end of the transient, never reached

    # State of each session: temperature, whether powered, time and level
    # of the last pause, and the number of samples written so far.
    variable state
}

# Returns the command prefix of a part on an open session.
proc ::poprail::tester::part {session folder} {
    variable state
    dict set state($session) temp {}
    dict set state($session) powered 0
    return [list ::poprail::tester::call $session $folder]
}

proc ::poprail::tester::call {session folder operation args} {
    switch -- $operation {
        code    { return [code $session {*}$args] }
        temp    { return [temperature $session {*}$args] }
        read    { return [read $session $folder {*}$args] }
        rising  { return [rising $session $folder {*}$args] }
        ready   { return [ready $session] }
        default { error "a part has no operation '$operation'" }
    }
}

# A new code can put the threshold below the level that the part stands at,
# so PGOOD is taken as high until the next clear.
proc ::poprail::tester::code {session value} {
    variable state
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
    dict set state($session) high 1
}

# The device models take their temperature when a transient starts, so a new
# temperature powers the part up again at the next probe.
proc ::poprail::tester::temperature {session value} {
    variable state
    if {![string is double -strict $value]} {
        error "temperature '$value' is not a number"
    }
    if {[dict get $state($session) temp] eq $value} {
        return
    }
    ::poprail::spice::send $session "option temp=$value"
    dict set state($session) temp $value
    dict set state($session) powered 0
}

# ------------------------------------------------------------------------------
# Forced VSTORE
# ------------------------------------------------------------------------------

# Points of a piecewise-linear VSTORE that starts at 'level' at time 'now'
# and follows 'moves', each a target level and a rate in V/s, or a hold of
# 'settle' (rate 'settle') or 'dwell' (rate 0). Returns the points, the times
# at which each move ends and the time of the last point.
proc ::poprail::tester::profile {now level moves} {
    variable dwell
    variable settle
    set points [list 0 $level $now $level]
    set time $now
    set ends {}
    foreach {target rate} $moves {
        if {$rate eq "settle"} {
            set time [expr {$time + $settle}]
        } elseif {$rate == 0} {
            set time [expr {$time + $dwell}]
        } else {
            set time [expr {$time + abs($target - $level) / $rate}]
        }
        lappend points $time $target
        lappend ends $time
        set level $target
    }
    return [list $points $ends $time]
}

# Level of a piecewise-linear profile at 'time', held after its last point.
proc ::poprail::tester::level_at {points time} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "profile '$points' is not a list of time and level pairs"
    }
    if {![string is double -strict $time]} {
        error "time '$time' is not a number"
    }
    set previous {}
    foreach {at level} $points {
        if {$at >= $time} {
            if {$previous eq {} || $at == [lindex $previous 0]} {
                return $level
            }
            lassign $previous before start
            return [expr {$start + ($level - $start) * ($time - $before) / ($at - $before)}]
        }
        set previous [list $at $level]
    }
    return $level
}

# Powers the part from 0 V to the supply and holds it until READY has risen
# and the reference has had a further 10 us, after three of its time
# constants.
proc ::poprail::tester::power {session} {
    variable state
    variable supply
    variable poweron
    variable ready
    variable check
    variable checks
    variable after
    variable maxstep
    variable horizon
    set send ::poprail::spice::send
    $send $session "destroy all"
    $send $session "delete all"
    $send $session "alter @vforce\[pwl\] = \[ 0 0 $poweron $supply \]"
    $send $session "save v(vstore) v(pgood) v(ready)"
    $send $session "stop when time > $ready"
    $send $session "tran 100n $horizon 0 $maxstep uic"
    set up [::poprail::spice::advance $session {v(ready) v(vstore)} $check $checks ::poprail::tester::high]
    $send $session "delete all"
    $send $session "stop when time > [expr {$up + $after}]"
    $send $session "resume"
    pause $session $supply
    dict set state($session) powered 1
    dict set state($session) high 1

    set text [$send $session "meas tran poprail_ready when v(ready)=[expr {0.5 * $supply}] rise=1"]
    if {![regexp {poprail_ready\s*=\s*(\S+)} $text -> time] || ![string is double -strict $time]} {
        error "READY did not rise during the power-up hold"
    }
    dict set state($session) ready $time
}

proc ::poprail::tester::high {output supply} {
    return [expr {$output > 0.9 * $supply}]
}

# Time from the start of the last power-up to READY at half the supply.
proc ::poprail::tester::ready {session} {
    variable state
    if {![dict exists $state($session) ready]} {
        error "the part has not been powered up"
    }
    return [dict get $state($session) ready]
}

# Reads the time and sample count where the transient paused.
proc ::poprail::tester::pause {session level} {
    variable state
    set text [::poprail::spice::send $session "print length(time) time\[length(time) - 1\]"]
    if {![regexp {length\(time\)\s*=\s*(\S+)} $text -> count]
        || ![regexp {time\[[^\]]*\]\s*=\s*(\S+)} $text -> now]
        || ![string is double -strict $count] || ![string is double -strict $now]} {
        error "the transient did not pause: '[string trim $text]'"
    }
    dict set state($session) count [expr {int($count)}]
    dict set state($session) now $now
    dict set state($session) level $level
}

# Runs the moves from where the part stands and returns the samples of this
# stretch alone, with the times at which each move ended. With 'watch' set,
# the stretch ends early once PGOOD has risen, because VSTORE only rises in a
# probe and the rest of its ramp and dwell tells nothing more.
proc ::poprail::tester::run {session folder moves {watch 0}} {
    variable state
    variable mark
    if {![dict get $state($session) powered]} {
        power $session
    }
    set now   [dict get $state($session) now]
    set level [dict get $state($session) level]
    set first [dict get $state($session) count]
    lassign [profile $now $level $moves] points ends end

    set send ::poprail::spice::send
    $send $session "alter @vforce\[pwl\] = \[ $points \]"
    $send $session "delete all"
    $send $session "stop when time > $end"
    if {$watch} {
        # PGOOD follows VSTORE once high, so a mark below the profile's
        # lowest level is passed only after PGOOD has crossed half of VSTORE
        set lowest [::tcl::mathfunc::min {*}[lmap {time target} $points {set target}]]
        $send $session "stop when v(pgood) > [expr {$mark * $lowest}]"
    }
    $send $session "resume"
    pause $session [lindex $moves end-1]
    if {$watch} {
        dict set state($session) level [level_at $points [dict get $state($session) now]]
    }

    set last [expr {[dict get $state($session) count] - 1}]
    if {$last <= $first} {
        error "the transient did not advance"
    }
    set path [file join $folder probe.txt]
    file delete $path
    $send $session "let stime = time\[$first,$last\]"
    $send $session "let svstore = v(vstore)\[$first,$last\]"
    $send $session "let spgood = v(pgood)\[$first,$last\]"
    $send $session "setscale stime"
    $send $session "wrdata $path svstore spgood"
    set data [::poprail::wave::read $path]
    set supply [::poprail::wave::column $data svstore]
    set output [::poprail::wave::column $data spgood]
    dict set state($session) high [expr {[lindex $output end] > 0.5 * [lindex $supply end]}]
    return [list $data $ends]
}

# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

# Lowers VSTORE until PGOOD reads low, as a tester clears the part: to each
# clear level in turn until PGOOD reads low, and as a last resort through a
# power cycle. No single level serves every
# corner and sample, because the comparator stops deciding near 0.80 V at
# ss, 0 C, while code 31 falls only at 0.80 V at ff, 70 C. A part whose
# PGOOD already reads low is left as it is, because its ladder already holds
# the rising threshold.
proc ::poprail::tester::clear {session folder} {
    variable state
    variable clears
    variable fast
    variable off
    variable settle
    variable after
    if {[dict get $state($session) powered] && ![dict get $state($session) high]} {
        return
    }
    set top [lindex $clears 0]
    foreach level $clears {
        run $session $folder [list $level $fast $level settle]
        if {![dict get $state($session) high]} {
            # A clear below the top level can trip the supply sense at ss,
            # 0 C, which restarts READY's delay and holds PGOOD low through
            # the next probe, so the part waits for READY as after a power
            # cycle.
            if {$level != $top} {
                run $session $folder [restart_moves $session $top]
            }
            return
        }
    }

    # power cycle: READY falls and pulls PGOOD low, then the part comes up
    # at the top clear level, which lies below the threshold
    run $session $folder [concat [list $off $fast $off settle] [restart_moves $session $top]]
    if {[dict get $state($session) high]} {
        error "PGOOD was still high after the clear at [lindex $clears end] V and a power cycle"
    }
}

# Moves to the top clear level and a hold there for READY's own time at
# this corner.
proc ::poprail::tester::restart_moves {session top} {
    variable state
    variable fast
    variable settle
    variable after
    set moves [list $top $fast]
    set hold [expr {[dict get $state($session) ready] + $after}]
    for {set time 0.0} {$time < $hold} {set time [expr {$time + $settle}]} {
        lappend moves $top settle
    }
    return $moves
}

# Moves that bring VSTORE to 'start' for a slow ramp. The last 20 mV are
# taken at 5 mV/us and held for a dwell, because a 50 mV/us step into the
# window let the reference lag and PGOOD trip 10 mV early at ss, 0 C.
proc ::poprail::tester::approach {start} {
    variable fast
    variable near
    return [list [expr {$start - 0.02}] $fast $start $near $start 0]
}

# PGOOD after a slow ramp to 'level': 1 when high, 0 when low.
proc ::poprail::tester::read {session folder level} {
    variable fast
    variable slow
    variable approach
    clear $session $folder
    set moves [concat [approach [expr {$level - $approach}]] [list $level $slow $level 0]]
    lassign [run $session $folder $moves 1] data ends
    set supply [::poprail::wave::column $data svstore]
    set output [::poprail::wave::column $data spgood]
    return [expr {[lindex $output end] > 0.5 * [lindex $supply end]}]
}

# Rising threshold on a ramp from 'low' to 'high' at the given rate. Empty when
# PGOOD was already high at 'low' or never rose.
proc ::poprail::tester::rising {session folder low high {rate {}}} {
    variable fast
    variable slow
    if {$rate eq {}} {
        set rate $slow
    }
    clear $session $folder
    set moves [concat [approach $low] [list $high $rate $high 0]]
    lassign [run $session $folder $moves 1] data ends
    set times  [::poprail::wave::column $data stime]
    set supply [::poprail::wave::column $data svstore]
    set output [::poprail::wave::column $data spgood]
    set begin [lindex $ends 2]
    if {[lindex $times end] < $begin} {
        return {}
    }
    if {[::poprail::wave::value_at $times $output $begin] > 0.5 * [::poprail::wave::value_at $times $supply $begin]} {
        return {}
    }
    return [::poprail::wave::threshold $times $supply $output $begin]
}
