# ==============================================================================
# powerup.tcl  whole macro charged by the carrier through the threshold
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::powerup {
    variable below   0.025     ;# V, start below the found threshold
    variable charge  120e-6    ;# s, bench precharge with the carrier off
    variable carrier 14e-6     ;# s, run with the carrier on
}

# The bench first charges the store to 25 mV below the threshold with the
# carrier off, so that the reference is up and READY high, then opens its
# switch and starts the carrier at -10 dBm. The array's NQS model cannot start
# from an operating point at a charged rail, so the whole run starts from 0 V.
# A 5 nF bench store stands in for the 1 uF one, so VSTORE climbs at a few
# mV/us.
proc ::poprail::powerup::body {code start} {
    variable charge
    return [string map [list @START@ [format %.4f $start] @CHARGE@ $charge \
        @OPEN@ [expr {$charge - 1e-6}] @OFF@ [expr {$charge - 0.99e-6}] \
        @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
vsourcep emfp   0 sin(0 0.1 900meg @CHARGE@)
vsourcen emfn   0 sin(0 -0.1 900meg @CHARGE@)
rsourcep emfp   srcp 25
rsourcen emfn   srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex 5n
resr     storex 0 20m
rload    vload  0 100k
vcharge  charge 0 pwl(0 0 5u @START@)
vopen    open   0 pwl(0 1 @OPEN@ 1 @OFF@ 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=10 roff=1e12
@TRIM@
}]
}

::poprail::bench::main {
    set folder [::poprail::bench::folder]
    lassign [::poprail::bench::trimmed_detector] code threshold
    set start [expr {$threshold - $::poprail::powerup::below}]
    set charge $::poprail::powerup::charge

    set session [::poprail::bench::macro_session powerup "powerup at code $code" \
        [::poprail::powerup::body $code $start]]
    set data [::poprail::spice::transient $session 0.5u [expr {$charge + $::poprail::powerup::carrier}] 0.5u \
        {v(vstore) v(pgood) v(vload) v(xdut.ready)} [file join $folder powerup.txt] uic]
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
    ::poprail::bench::figure pgood_v     $pgood_v
    ::poprail::bench::figure vload_v     [lindex $vload end]
    ::poprail::bench::figure pgood_edges [::poprail::wave::edges $times $share 0.5 $charge]
}
