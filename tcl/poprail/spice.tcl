# ==============================================================================
# spice.tcl  one ngspice session driven over a pipe
# ==============================================================================

namespace eval ::poprail::spice {
    variable serial 0
    variable channels
    variable logs

    # Lines that void a session's results. A failed operating point is among
    # them, because ngspice then falls back to a transient one and can leave a
    # latch metastable.
    variable fatal {(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such (vector|command)|unable to open|transient op|cannot open|singular matrix.*fail}
}

# Starts ngspice in pipe mode on a deck. Its whole output goes to the log.
proc ::poprail::spice::start {deck log} {
    variable channels
    variable logs
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on the PATH"
    }
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set channels($channel) $deck
    set logs($channel) [open $log w]
    send $channel "set wr_singlescale"
    send $channel "set wr_vecnames"
    return $channel
}

# Sends one command and returns what ngspice printed for it.
proc ::poprail::spice::send {session command} {
    variable serial
    variable logs
    variable fatal
    set mark "@@poprail[incr serial]@@"
    puts $session $command
    puts $session "echo $mark"
    flush $session
    set text {}
    set done 0
    while {[gets $session line] >= 0} {
        if {[string trim $line] eq $mark} {
            set done 1
            break
        }
        append text $line \n
    }
    puts -nonewline $logs($session) $text
    flush $logs($session)
    if {!$done} {
        error "ngspice ended during '$command'"
    }
    foreach line [split $text \n] {
        if {[regexp $fatal $line]} {
            error "ngspice: [string trim $line] (after '$command')"
        }
    }
    return $text
}

# Runs a transient and writes the vectors to a file, which is read back.
proc ::poprail::spice::transient {session step stop maxstep vectors path {uic {}}} {
    send $session "destroy all"
    send $session "save [join $vectors]"
    send $session [string trim "tran $step $stop 0 $maxstep $uic"]
    file delete $path
    send $session "wrdata $path [join $vectors]"
    return [::poprail::wave::read $path]
}

proc ::poprail::spice::stop {session} {
    variable channels
    variable logs
    catch {puts $session quit; flush $session}
    catch {close $session}
    close $logs($session)
    unset channels($session) logs($session)
}

# ------------------------------------------------------------------------------
# Paused transients
# ------------------------------------------------------------------------------

# Last sample of each vector of a paused or finished transient, as a list.
proc ::poprail::spice::last {session vectors} {
    set values {}
    foreach vector $vectors {
        send $session "let poprail_last = ${vector}\[length(time) - 1\]"
        set text [send $session "print poprail_last"]
        if {![regexp {poprail_last\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
            error "no last value of $vector: '[string trim $text]'"
        }
        lappend values $value
    }
    return $values
}

# Resumes a paused transient in steps of 'chunk' seconds until the script
# 'test', called with the last values of 'vectors' appended, returns true.
# Gives up after 'count' steps. Returns the time at which the test held.
proc ::poprail::spice::advance {session vectors chunk count test} {
    if {![string is double -strict $chunk] || $chunk <= 0} {
        error "step '$chunk' is not a time in seconds"
    }
    for {set step 0} {$step <= $count} {incr step} {
        set values [last $session [concat time $vectors]]
        set now [lindex $values 0]
        if {[{*}$test {*}[lrange $values 1 end]]} {
            return $now
        }
        send $session "delete all"
        send $session "stop when time > [expr {$now + $chunk}]"
        send $session "resume"
    }
    error "the condition did not hold within $count steps of $chunk s"
}
