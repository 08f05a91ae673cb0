# ==============================================================================
# rampup.tcl  PGOOD and VLOAD while VSTORE rises from 0 V
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::rampup {
    variable supply 1.20     ;# V, end of the ramp
    variable low    0.40     ;# V, window of the row
    variable high   1.07     ;# V
    variable chunk  20e-6    ;# s, hold between checks at 1.20 V
    variable count  20       ;# checks at most
    variable leak   100e6    ;# ohm, a leaking fuse-bank output, 12 nA at 1.20 V
}

# TRIM pins as the fuse bank leaves them: driven to a code through 100 kohm
# from VSTORE or VSS, open (an unsensed bank), or each leaking to VSTORE.
proc ::poprail::rampup::pins {mode code} {
    variable leak
    switch -- $mode {
        driven { return [::poprail::bench::trim_lines $code vstore] }
        open   { return {} }
        leaky {
            set lines {}
            foreach bit {4 3 2 1 0} {
                lappend lines [format "rtrim%dh vstore trim%d %g" $bit $bit $leak]
            }
            return [join $lines \n]
        }
        default { error "TRIM pins are driven, open or leaky, not '$mode'" }
    }
}

# The macro with the carrier off, charged from 0 V through the bond wire.
proc ::poprail::rampup::body {pins ramp} {
    variable supply
    return [::poprail::bench::supplied_body [list 0 0 $ramp $supply] $pins]
}

proc ::poprail::rampup::started {pgood vstore vload} {
    return [expr {$pgood > 0.9 * $vstore && $vload > 0.9 * $vstore}]
}

# Highest share of VSTORE on PGOOD or VLOAD while VSTORE lies in the row's
# window. With 'hold' set, the run goes on at 1.20 V until PGOOD and VLOAD
# are up, or the part never started and the share says nothing.
proc ::poprail::rampup::early {name pins ramp folder hold} {
    variable low
    variable high
    variable chunk
    variable count
    set session [::poprail::bench::macro_session $name "rampup, $name" [body $pins $ramp]]
    set send ::poprail::spice::send
    $send $session "save v(vstore) v(pgood) v(vload)"
    $send $session "stop when time > $ramp"
    # The time step is held under a ten-thousandth of the ramp, because at a
    # thousandth it stalled in the rectifier's well diode on the 10 ms ramp at
    # ff_hot (design faults, entry 11.1).
    $send $session "tran [expr {$ramp / 1e4}] [expr {10 * $ramp + 1e-3}] 0 [expr {$ramp / 1e4}] uic"
    if {$hold} {
        ::poprail::spice::advance $session {v(pgood) v(vstore) v(vload)} $chunk $count ::poprail::rampup::started
    }
    set path [file join $folder $name.txt]
    $send $session "wrdata $path v(vstore) v(pgood) v(vload)"
    set data [::poprail::wave::read $path]
    ::poprail::spice::stop $session

    set times  [::poprail::wave::column $data time]
    set supply [::poprail::wave::column $data v(vstore)]
    set pgood  [::poprail::wave::column $data v(pgood)]
    set vload  [::poprail::wave::column $data v(vload)]
    set rising [::poprail::wave::window $times $supply [lindex $times 0] $ramp]
    set shares {}
    foreach output [list $pgood $vload] {
        set share [::poprail::wave::ratio [lrange $output 0 [llength $rising]-1] $rising]
        lappend shares [::poprail::wave::gated_max $share $rising $low $high]
    }
    return [expr {100.0 * [::poprail::wave::worst $shares max]}]
}

# The plain run holds the trimmed code and an unsensed bank with its pins
# open. With the argument 'leaky' it runs the bank leaking into every pin.
::poprail::bench::main {
    set folder [::poprail::bench::folder]
    set ramp   [expr {1e-3 * [::poprail::bench::setting ramp_ms]}]

    if {$argv eq "leaky"} {
        set leaky [::poprail::rampup::early rampup_leaky [::poprail::rampup::pins leaky 0] $ramp $folder 0]
        ::poprail::bench::figure early_pct $leaky
    } elseif {$argv eq {}} {
        lassign [::poprail::bench::trimmed_detector] code threshold
        set trimmed [::poprail::rampup::early rampup_trimmed [::poprail::rampup::pins driven $code] $ramp $folder 1]
        set open    [::poprail::rampup::early rampup_open [::poprail::rampup::pins open 0] $ramp $folder 0]

        ::poprail::bench::figure code              $code
        ::poprail::bench::figure early_trimmed_pct $trimmed
        ::poprail::bench::figure early_open_pct    $open
        ::poprail::bench::figure early_pct         [::poprail::wave::worst [list $trimmed $open] max]
    } else {
        error "rampup takes no argument or 'leaky', not '$argv'"
    }
}
