# ==============================================================================
# ripple.tcl  VSTORE ripple with the ring load running
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::ripple {
    variable rail    1.20      ;# V, pre-charged rail
    variable start   60e-6     ;# s, PGOOD latency and soft start after READY
    variable enable  100e-9    ;# s, ring enable after the precharge switch opens
    variable after   300e-9    ;# s, run after the enable
    variable edge    100e-12   ;# s, enable edge
    variable up      0.020     ;# V, largest VSTORE - VLOAD before the enable
    variable low     0.40      ;# V, precharge window for the early share
    variable high    1.07      ;# V
}

# The carrier is off and a bench switch charges the 1 uF store to 1.20 V
# through the bond wire. The precharge lasts as long as READY takes at this
# corner on the tester's power-up, plus the PGOOD latency and the soft start,
# then the switch opens and the ring is enabled. The whole run starts from
# 0 V because the array's NQS model cannot start from an operating point at
# a charged rail. The time step stalls at PGOOD's rise in the precharge with
# the default truncation tolerance, so it is tightened. Every node carries
# 1 fF to ground, because it stalled on the source's node at ss_cold
# without it (design faults, entry 11.1).
proc ::poprail::ripple::body {code open on} {
    variable rail
    variable edge
    return [string map [list @RAIL@ $rail @OPEN@ $open @OFF@ [expr {$open + 10e-9}] \
        @ON@ $on @HIGH@ [expr {$on + $edge}] @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
.option trtol=1 klu cshunt=1e-15
vsource  src    0 0
rsourcep src    srcp 25
rsourcen src    srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex 1u
resr     storex 0 20m
vcharge  charge 0 pwl(0 0 5u @RAIL@)
vopen    open   0 pwl(0 1 @OPEN@ 1 @OFF@ 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=10 roff=1e12
xring    vload  0 en ring173
venable  enable 0 pwl(0 0 @ON@ 0 @HIGH@ @RAIL@)
renable  enable en 1k
@TRIM@
}]
}

::poprail::bench::main {
    set folder [::poprail::bench::folder]
    lassign [::poprail::bench::trimmed_detector] code threshold ready
    set opened [expr {$ready + $::poprail::ripple::start}]
    set on     [expr {$opened + $::poprail::ripple::enable}]
    set stop   [expr {$on + $::poprail::ripple::after}]

    set includes {circuits/pop_rail.sp benches/loads/lmatch.sp benches/loads/ring173.sp}
    set session [::poprail::bench::session ripple "ripple at code $code" $includes \
        [::poprail::ripple::body $code $opened $on]]
    set send ::poprail::spice::send
    set vectors {v(vstore) v(pgood) v(vload) v(xdut.xcore.vtap) v(xdut.vref) v(xdut.xcore.xcomp_o1) v(xdut.xcore.xcomp_e1)}
    $send $session "save [join $vectors]"
    $send $session "tran 0.5u $stop 0 0.5u uic"
    set path [file join $folder ripple.txt]
    $send $session "wrdata $path [join $vectors]"
    set data [::poprail::wave::read $path]
    ::poprail::spice::stop $session

    set times  [::poprail::wave::column $data time]
    set supply [::poprail::wave::column $data v(vstore)]
    set pgood  [::poprail::wave::column $data v(pgood)]
    set vload  [::poprail::wave::column $data v(vload)]
    set vtap   [::poprail::wave::column $data v(xdut.xcore.vtap)]
    set vref   [::poprail::wave::column $data v(xdut.vref)]
    set first  [::poprail::wave::column $data v(xdut.xcore.xcomp_o1)]
    set diode  [::poprail::wave::column $data v(xdut.xcore.xcomp_e1)]

    set level [::poprail::wave::value_at $times $supply $on]
    if {[::poprail::wave::value_at $times $pgood $on] < 0.9 * $level} {
        error "PGOOD was low before the enable"
    }
    if {$level - [::poprail::wave::value_at $times $vload $on] > $::poprail::ripple::up} {
        error "VLOAD was not within [expr {1e3 * $::poprail::ripple::up}] mV of VSTORE before the enable"
    }

    set margin {}
    foreach tap $vtap reference $vref {
        lappend margin [expr {$tap - $reference}]
    }
    # The first stage is balanced where its output o1 equals its load
    # diode's node e1, so a crossing of o1 through e1 is a decision.
    set stage {}
    foreach output $first load $diode {
        lappend stage [expr {$output - $load}]
    }
    set share [::poprail::wave::ratio $pgood $supply]

    # Early share over the precharge, up to the rail's first pass of 1.07 V
    set crossed [::poprail::wave::crossing $times $supply $::poprail::ripple::high rise]
    if {$crossed eq {}} {
        error "VSTORE never passed $::poprail::ripple::high V in the precharge"
    }
    set rising [::poprail::wave::window $times $supply [lindex $times 0] $crossed]
    set early {}
    foreach output [list $pgood $vload] {
        set part [::poprail::wave::ratio [lrange $output 0 [llength $rising]-1] $rising]
        lappend early [::poprail::wave::gated_max $part $rising $::poprail::ripple::low $::poprail::ripple::high]
    }

    ::poprail::bench::figure code        $code
    ::poprail::bench::figure precharge_us [expr {1e6 * $opened}]
    ::poprail::bench::figure vpp_mv      [expr {1e3 * [::poprail::wave::peak_to_peak $times $supply $on $stop]}]
    ::poprail::bench::figure pgood_edges [::poprail::wave::edges $times $share 0.5 $on]
    ::poprail::bench::figure stage_edges [::poprail::wave::edges $times $stage 0.0 $on]
    ::poprail::bench::figure margin_mv   [expr {1e3 * [::poprail::wave::minimum $times $margin $on $stop]}]
    ::poprail::bench::figure early_pct   [expr {100.0 * [::poprail::wave::worst $early max]}]
}
