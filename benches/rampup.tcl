# ==============================================================================
# rampup.tcl  PGOOD and VLOAD while VSTORE rises from 0 V
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::rampup {
    variable hold   400e-6   ;# s, hold at 1.20 V after the ramp
    variable supply 1.20     ;# V, end of the ramp
    variable low    0.40     ;# V, window of the row
    variable high   1.07     ;# V
}

# The macro with the carrier off, charged from 0 V through the bond wire. TRIM
# comes from a fuse bank on VSTORE through 100 kohm, as in the chip. The
# isolated wells' junction diodes stalled the time step at the comparator's
# edge, so the truncation tolerance is tightened and the step is held under a
# 20000th of the ramp.
proc ::poprail::rampup::body {code ramp} {
    variable hold
    variable supply
    set end [expr {$ramp + $hold}]
    return [string map [list @RAMP@ $ramp @END@ $end @SUPPLY@ $supply \
        @TRIM@ [::poprail::bench::trim_lines $code vstore]] {
.option trtol=1
vsupply  supply 0 pwl(0 0 @RAMP@ @SUPPLY@ @END@ @SUPPLY@)
lbond    supply vstore 5n
vsource  src    0 0
rsourcep src    srcp 25
rsourcen src    srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rload    vload  0 100k
@TRIM@
}]
}

# Highest share of VSTORE on PGOOD or VLOAD while VSTORE lies in the row's
# window. At the trimmed code both must be up at the end of the hold, or the
# part never started and the share says nothing.
proc ::poprail::rampup::early {code ramp folder} {
    variable hold
    variable low
    variable high
    set session [::poprail::bench::macro_session rampup_$code "rampup at code $code" [body $code $ramp]]
    set stop [expr {$ramp + $hold}]
    set data [::poprail::spice::transient $session [expr {$ramp / 2e5}] $stop [expr {$ramp / 2e4}] \
        {v(vstore) v(pgood) v(vload)} [file join $folder rampup_$code.txt] uic]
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
    set last [lindex $supply end]
    set up [expr {[lindex $pgood end] > 0.9 * $last && [lindex $vload end] > 0.9 * $last}]
    return [list [expr {100.0 * [::poprail::wave::worst $shares max]}] $up [lindex $vload end]]
}

::poprail::bench::main {
    set folder [::poprail::bench::folder]
    set ramp   [expr {1e-3 * [::poprail::bench::setting ramp_ms]}]
    lassign [::poprail::bench::trimmed_detector] code threshold

    lassign [::poprail::rampup::early $code $ramp $folder] trimmed up vload_end
    if {!$up} {
        error "PGOOD or VLOAD stayed low at 1.20 V after the ramp at code $code"
    }
    lassign [::poprail::rampup::early 0 $ramp $folder] blank

    ::poprail::bench::figure code            $code
    ::poprail::bench::figure early_trimmed_pct $trimmed
    ::poprail::bench::figure early_blank_pct $blank
    ::poprail::bench::figure early_pct       [::poprail::wave::worst [list $trimmed $blank] max]
}
