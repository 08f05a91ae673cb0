# ==============================================================================
# powerup.tcl  whole macro charged by the carrier through the threshold
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::powerup {
    variable below   0.040     ;# V, store below the found threshold as the carrier starts
    variable release 0.006     ;# V, charger's last level below the found threshold
    variable alone   0.005     ;# V, least rise on the carrier alone before PGOOD
    variable store   50e-9     ;# F, bench store
    variable hold    0.05      ;# V, precharge level below the start
    variable settle  200e-6    ;# s, end of the hold below the start
    variable charge  220e-6    ;# s, carrier start
    variable lift    0.5e-6    ;# s, charger ramp from the start to its last level
    variable open    1.0e-6    ;# s, charger opens this long after the carrier starts
    variable read    6e-6      ;# s, VLOAD read this long after PGOOD rises
    variable chunk   0.25e-6   ;# s, carrier run between checks
    variable count   120       ;# checks at most
    variable settled 0.020     ;# V, VSTORE - VLOAD of a closed switch
}

# The bench charger takes the store to 50 mV below the start in 20 us with
# the carrier off and holds it there until the reference has settled and
# READY is up, which at ss_cold takes about 100 us of the 180 us hold. It
# then raises the store to 40 mV below the threshold found on the detector
# alone, where the carrier starts at -10 dBm with PGOOD low. With the carrier
# on, the charger lifts the store to 6 mV below that threshold and opens, so
# that the carrier alone charges the last few millivolts, the latency and
# the run after PGOOD. The charger's switch is 1 ohm, so the store follows
# its ramp within 50 ns. The array's NQS model cannot start from an
# operating point at a charged rail, so the whole run starts from 0 V. The
# 50 nF bench store makes VSTORE climb at about 0.7 mV/us, so the PGOOD edge
# reads the threshold plus about 1.5 mV of latency. The run integrates by
# the trapezoidal rule in place of the sign-off's gear, because it takes
# about a third fewer steps a carrier cycle for the same charge into the
# store. Every node carries 1 fF to ground, because the time step
# stalled in the rectifier's well diode at ss_cold without it (design
# faults, entry 11.1).
proc ::poprail::powerup::body {code start last} {
    variable hold
    variable settle
    variable charge
    variable lift
    variable open
    variable store
    return [string map [list @START@ [format %.4f $start] @HOLD@ [format %.4f [expr {$start - $hold}]] \
        @LAST@ [format %.4f $last] @SETTLE@ $settle @RAISED@ [expr {$charge - 5e-6}] \
        @CHARGE@ $charge @LIFTED@ [expr {$charge + $lift}] @STORE@ $store \
        @OPEN@ [expr {$charge + $open}] @OFF@ [expr {$charge + $open + 10e-9}] \
        @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
.option klu method=trap trtol=20 cshunt=1e-15
vsourcep emfp   0 sin(0 0.1 900meg @CHARGE@)
vsourcen emfn   0 sin(0 -0.1 900meg @CHARGE@)
rsourcep emfp   srcp 25
rsourcen emfn   srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex @STORE@
resr     storex 0 20m
rload    vload  0 100k
vcharge  charge 0 pwl(0 0 20u @HOLD@ @SETTLE@ @HOLD@ @RAISED@ @START@ @CHARGE@ @START@ @LIFTED@ @LAST@)
vopen    open   0 pwl(0 1 @OPEN@ 1 @OFF@ 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=1 roff=1e12
@TRIM@
}]
}

proc ::poprail::powerup::risen {pgood vstore} {
    return [expr {$pgood > 0.5 * $vstore}]
}

# Resumes a paused transient until 'until'.
proc ::poprail::powerup::run_to {session until} {
    set send ::poprail::spice::send
    $send $session "delete all"
    $send $session "stop when time > $until"
    $send $session "resume"
    set now [lindex [::poprail::spice::last $session time] 0]
    if {$now < $until} {
        error "the transient ended at $now s, before $until s"
    }
}

# The first pause comes before the carrier starts, so that the transient
# meets the carrier's start as a breakpoint and takes small steps from there.
# Resumed past it with a 0.5 us step, the steps land on whole carrier
# periods and the carrier is never seen. The run goes on in short steps until
# PGOOD is above half of VSTORE, then for the read time past that check,
# which lies at most one step after the edge. The carrier takes about 33 time
# steps a cycle, so the waveform is written on the transient's 10 ns grid,
# which runs to its stop time and is cut at the end.
::poprail::bench::main {
    set folder [::poprail::bench::folder]
    lassign [::poprail::bench::trimmed_detector] code threshold
    set start   [expr {$threshold - $::poprail::powerup::below}]
    set last    [expr {$threshold - $::poprail::powerup::release}]
    set charge  $::poprail::powerup::charge
    set opened  [expr {$charge + $::poprail::powerup::open + 10e-9}]
    set read    $::poprail::powerup::read
    set chunk   $::poprail::powerup::chunk

    set session [::poprail::bench::macro_session powerup "powerup at code $code" \
        [::poprail::powerup::body $code $start $last]]
    set send ::poprail::spice::send
    $send $session "save v(vstore) v(pgood) v(vload) v(xdut.ready)"
    $send $session "stop when time > [expr {$charge - $chunk}]"
    set horizon [expr {$charge + ($::poprail::powerup::count + 2) * $chunk + $read}]
    # The time step is held under 50 ns, because at 0.5 us it stalled in the
    # rectifier's well diode during the carrier-off hold at ss_cold (design
    # faults, entry 11.1). The carrier's own steps are far shorter.
    $send $session "tran 10n $horizon 0 50n uic"
    set risen [::poprail::spice::advance $session {v(pgood) v(vstore)} \
        $chunk $::poprail::powerup::count ::poprail::powerup::risen]
    # Two grid steps past the read, because the written grid is cut at the end
    set end [expr {$risen + $read + 20e-9}]
    ::poprail::powerup::run_to $session $end
    set path [file join $folder powerup.txt]
    $send $session "linearize v(vstore) v(pgood) v(vload) v(xdut.ready)"
    $send $session "wrdata $path v(vstore) v(pgood) v(vload) v(xdut.ready)"
    set data [::poprail::wave::cut [::poprail::wave::read $path] $end]
    ::poprail::spice::stop $session

    set times  [::poprail::wave::column $data time]
    set supply [::poprail::wave::column $data v(vstore)]
    set pgood  [::poprail::wave::column $data v(pgood)]
    set vload  [::poprail::wave::column $data v(vload)]
    set ready  [::poprail::wave::column $data v(xdut.ready)]

    # start of the carrier
    set level [::poprail::wave::value_at $times $supply $charge]
    if {[::poprail::wave::value_at $times $ready $charge] < 0.9 * $level} {
        error "READY was low when the carrier started"
    }
    if {[::poprail::wave::value_at $times $pgood $charge] > 0.1 * $level} {
        error "PGOOD was already high when the carrier started"
    }
    if {$threshold - $level < 0.035} {
        error "the carrier started [format %.1f [expr {1e3 * ($threshold - $level)}]] mV below the found threshold, not 35 mV or more"
    }

    # PGOOD edge on the carrier alone, from the carrier's start on
    set from [lsearch -bisect -real $times $charge]
    lassign [::poprail::bench::carrier_edge [lrange $times $from end] [lrange $supply $from end] \
        [lrange $pgood $from end] $opened $::poprail::powerup::alone] edge pgood_v released
    set slope [expr {($pgood_v - $released) / ($edge - $opened)}]
    set share [::poprail::wave::ratio $pgood $supply]

    # VLOAD a fixed time after the edge
    set at [expr {$edge + $read}]
    set vload_v [::poprail::wave::value_at $times $vload $at]
    set gap {}
    foreach rail $supply load $vload {
        lappend gap [expr {$rail - $load}]
    }
    set closed [::poprail::wave::crossing $times $gap $::poprail::powerup::settled fall $edge]

    ::poprail::bench::figure code          $code
    ::poprail::bench::figure found_v       $threshold
    ::poprail::bench::figure start_v       $level
    ::poprail::bench::figure released_v    $released
    ::poprail::bench::figure alone_mv      [expr {1e3 * ($pgood_v - $released)}]
    ::poprail::bench::figure slope_mv_us   [expr {1e-3 * $slope}]
    ::poprail::bench::figure carrier_us    [expr {1e6 * ($end - $charge)}]
    ::poprail::bench::figure pgood_v       $pgood_v
    ::poprail::bench::figure vload_v       $vload_v
    ::poprail::bench::figure vstore_read_v [::poprail::wave::value_at $times $supply $at]
    if {$closed ne {}} {
        ::poprail::bench::figure closed_us     [expr {1e6 * ($closed - $edge)}]
    }
    ::poprail::bench::figure pgood_edges   [::poprail::wave::edges $times $share 0.5 $charge]
}
