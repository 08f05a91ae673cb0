# ==============================================================================
# powerup.tcl  whole macro charged by the carrier through the threshold
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::powerup {
    variable below   0.002     ;# V, start below the found threshold
    variable store   50e-9     ;# F, bench store
    variable hold    0.05      ;# V, precharge level below the start
    variable settle  100e-6    ;# s, end of the hold below the start
    variable charge  120e-6    ;# s, bench precharge with the carrier off
    variable chunk   0.5e-6    ;# s, carrier run between checks
    variable count   60        ;# checks at most
    variable settled 0.020     ;# V, largest VSTORE - VLOAD once the switch is closed
}

# The bench first charges the store with the carrier off, in 20 us, to 50 mV
# below the start and holds it there until the reference has settled, because a
# reference still settling when READY rises lowers the threshold by more
# than the few mV left to the start. It then raises the store to the start,
# opens its switch and starts the carrier at -10 dBm. The array's NQS model cannot start
# from an operating point at a charged rail, so the whole run starts from 0 V.
# The 50 nF bench store makes VSTORE climb at about 0.6 mV/us, near the
# tester's rate, so the PGOOD edge reads the threshold and not the latency.
# The run integrates by the trapezoidal rule in place of the sign-off's gear,
# because it takes about a third fewer steps a carrier cycle for the same
# charge into the store.
proc ::poprail::powerup::body {code start} {
    variable hold
    variable settle
    variable charge
    variable store
    return [string map [list @START@ [format %.4f $start] @HOLD@ [format %.4f [expr {$start - $hold}]] \
        @SETTLE@ $settle @RAISED@ [expr {$charge - 5e-6}] @CHARGE@ $charge @STORE@ $store \
        @OPEN@ [expr {$charge - 1e-6}] @OFF@ [expr {$charge - 0.99e-6}] \
        @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
.option klu method=trap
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
vcharge  charge 0 pwl(0 0 20u @HOLD@ @SETTLE@ @HOLD@ @RAISED@ @START@)
vopen    open   0 pwl(0 1 @OPEN@ 1 @OFF@ 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=10 roff=1e12
@TRIM@
}]
}

# The first pause comes before the carrier starts, so that the transient
# meets the carrier's start as a breakpoint and takes small steps from there.
# Resumed past it with a 0.5 us step, the steps land on whole carrier
# periods and the carrier is never seen. The run ends once PGOOD is high and
# the switch has brought VLOAD within 20 mV of VSTORE, because nothing after
# that bears on a figure. The carrier takes about 35 time steps a cycle, so
# the waveform is written on the transient's 10 ns grid, which runs to its
# stop time and is cut at the end.
proc ::poprail::powerup::closed {pgood vstore vload} {
    variable settled
    return [expr {$pgood > 0.9 * $vstore && $vstore - $vload < $settled}]
}

::poprail::bench::main {
    set folder [::poprail::bench::folder]
    lassign [::poprail::bench::trimmed_detector] code threshold
    set start [expr {$threshold - $::poprail::powerup::below}]
    set charge $::poprail::powerup::charge

    set session [::poprail::bench::macro_session powerup "powerup at code $code" \
        [::poprail::powerup::body $code $start]]
    set send ::poprail::spice::send
    $send $session "save v(vstore) v(pgood) v(vload) v(xdut.ready)"
    $send $session "stop when time > [expr {$charge - $::poprail::powerup::chunk}]"
    set horizon [expr {$charge + ($::poprail::powerup::count + 2) * $::poprail::powerup::chunk}]
    $send $session "tran 10n $horizon 0 0.5u uic"
    set end [::poprail::spice::advance $session {v(pgood) v(vstore) v(vload)} \
        $::poprail::powerup::chunk $::poprail::powerup::count ::poprail::powerup::closed]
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
    set level  [::poprail::wave::value_at $times $supply $charge]
    if {[::poprail::wave::value_at $times $ready $charge] < 0.9 * $level} {
        error "READY was low when the carrier started"
    }
    if {[::poprail::wave::value_at $times $pgood $charge] > 0.1 * $level} {
        error "PGOOD was already high when the carrier started"
    }
    set pgood_v [::poprail::wave::threshold $times $supply $pgood $charge]
    if {$pgood_v eq {}} {
        error "PGOOD never rose with the carrier on"
    }
    set share [::poprail::wave::ratio $pgood $supply]

    ::poprail::bench::figure code        $code
    ::poprail::bench::figure start_v     $level
    ::poprail::bench::figure carrier_us  [expr {1e6 * ([lindex $times end] - $charge)}]
    ::poprail::bench::figure pgood_v     $pgood_v
    ::poprail::bench::figure vload_v     [lindex $vload end]
    ::poprail::bench::figure pgood_edges [::poprail::wave::edges $times $share 0.5 $charge]
}
