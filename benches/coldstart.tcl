# ==============================================================================
# coldstart.tcl  whole macro started from 0 V by the carrier
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::coldstart {
    variable store   1e-9      ;# F, small store behind the bond wire
    variable first   30e-6     ;# s, first look, near 1 V at 35 mV/us
    variable chunk   2e-6      ;# s, carrier run between looks
    variable count   65        ;# looks at most, to 160 us
    variable settle  5e-6      ;# s, run on once PGOOD and VLOAD are up
    variable code    16
}

# The carrier at -10 dBm is on from the start and every node starts at 0 V,
# so the rectifier's stages, the array, the reference and READY all start
# as on a part that meets a field. The small store makes the rail climb
# about a thousand times faster than on the 1 uF store, so the limit before
# READY and READY's own time are what decide the run. The run integrates by
# the trapezoidal rule, as powerup does, for fewer steps a carrier cycle.
proc ::poprail::coldstart::body {} {
    variable store
    variable code
    return [string map [list @STORE@ $store @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
.option klu method=trap
vsourcep emfp   0 sin(0 0.1 900meg)
vsourcen emfn   0 sin(0 -0.1 900meg)
rsourcep emfp   srcp 25
rsourcen emfn   srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex @STORE@
resr     storex 0 20m
rload    vload  0 100k
@TRIM@
}]
}

proc ::poprail::coldstart::started {pgood vstore vload} {
    return [expr {$pgood > 0.9 * $vstore && $vload > 0.9 * $vstore}]
}

# A part that never starts still prints its peak rail and end shares, so a
# failed start is recorded with its figures and fails on its rows.
::poprail::bench::main {
    set folder [::poprail::bench::folder]
    set session [::poprail::bench::macro_session coldstart "cold start at code $::poprail::coldstart::code" \
        [::poprail::coldstart::body]]
    set send ::poprail::spice::send
    set vectors {v(vstore) v(pgood) v(vload) v(xdut.ready)}
    set horizon [expr {$::poprail::coldstart::first + ($::poprail::coldstart::count + 2) * $::poprail::coldstart::chunk + $::poprail::coldstart::settle}]
    $send $session "save [join $vectors]"
    $send $session "stop when time > $::poprail::coldstart::first"
    $send $session "tran 10n $horizon 0 0.5u uic"
    set up [catch {::poprail::spice::advance $session {v(pgood) v(vstore) v(vload)} \
        $::poprail::coldstart::chunk $::poprail::coldstart::count ::poprail::coldstart::started} when]
    if {$up == 0} {
        $send $session "delete all"
        $send $session "stop when time > [expr {$when + $::poprail::coldstart::settle}]"
        $send $session "resume"
    } else {
        puts "coldstart: PGOOD and VLOAD were not up by the last look ($when)"
    }
    set end [lindex [::poprail::spice::last $session time] 0]

    # Peak on the simulator's own steps, because the written grid is 10 ns
    set text [$send $session "meas tran coldstart_peak max v(vstore) from=0 to=$end"]
    if {![regexp {coldstart_peak\s*=\s*(\S+)} $text -> peak] || ![string is double -strict $peak]} {
        error "no peak of VSTORE: '[string trim $text]'"
    }
    set path [file join $folder coldstart.txt]
    $send $session "linearize [join $vectors]"
    $send $session "wrdata $path [join $vectors]"
    set data [::poprail::wave::cut [::poprail::wave::read $path] $end]
    ::poprail::spice::stop $session

    set times  [::poprail::wave::column $data time]
    set supply [::poprail::wave::column $data v(vstore)]
    set pgood  [::poprail::wave::column $data v(pgood)]
    set vload  [::poprail::wave::column $data v(vload)]
    set ready  [::poprail::wave::column $data v(xdut.ready)]
    set rail   [lindex $supply end]

    # Below 0.4 V a share of VSTORE says nothing, so edges are timed from there
    set live [::poprail::wave::crossing $times $supply 0.40 rise]
    if {$live eq {}} {
        error "VSTORE never reached 0.40 V"
    }
    foreach {name output} [list ready $ready pgood $pgood] {
        set edge [::poprail::wave::rise_after $times [::poprail::wave::ratio $output $supply] 0.5 $live]
        if {$edge eq {}} {
            puts "coldstart: [string toupper $name] never rose"
        } else {
            ::poprail::bench::figure t_${name}_us [expr {1e6 * $edge}]
        }
    }
    set rise [::poprail::wave::threshold $times $supply $pgood $live]
    if {$rise ne {}} {
        ::poprail::bench::figure pgood_v $rise
    }
    ::poprail::bench::figure run_us        [expr {1e6 * $end}]
    ::poprail::bench::figure peak_v        $peak
    ::poprail::bench::figure end_v         $rail
    ::poprail::bench::figure pgood_end_pct [expr {100.0 * [lindex $pgood end] / $rail}]
    ::poprail::bench::figure vload_end_pct [expr {100.0 * [lindex $vload end] / $rail}]
}
