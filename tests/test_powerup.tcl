# ==============================================================================
# test_powerup.tcl  tests of the PGOOD edge on the carrier alone
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

# ------------------------------------------------------------------------------
# Known charge
# ------------------------------------------------------------------------------

# VSTORE climbs from 1.060 V at 1 mV/us for 60 us. The charger opens at
# 10 us (1.070 V) and PGOOD switches to VSTORE once VSTORE passes 'level'.
proc charge {level} {
    set times {}
    set supply {}
    set output {}
    for {set i 0} {$i <= 60} {incr i} {
        set rail [expr {1.060 + 0.001 * $i}]
        lappend times [expr {$i * 1e-6}]
        lappend supply $rail
        lappend output [expr {$rail >= $level - 1e-9 ? $rail : 0.0}]
    }
    return [list $times $supply $output]
}

test carrier-edge-known {edge, level and the charger's last level of a known charge} -body {
    lassign [charge 1.100] times supply output
    lassign [::poprail::bench::carrier_edge $times $supply $output 10e-6 0.005] edge level released
    list [expr {abs($edge - 39.5e-6) < 0.6e-6}] [expr {abs($level - 1.0995) < 6e-4}] \
         [expr {abs($released - 1.070) < 1e-6}]
} -result {1 1 1}

test carrier-edge-early {an edge less than 5 mV above the charger's last level is refused} -body {
    lassign [charge 1.073] times supply output
    ::poprail::bench::carrier_edge $times $supply $output 10e-6 0.005
} -returnCodes error -match glob -result {PGOOD rose * before the carrier alone had charged 5.0 mV}

test carrier-edge-held {an edge while the charger holds the store is refused} -body {
    lassign [charge 1.065] times supply output
    ::poprail::bench::carrier_edge $times $supply $output 10e-6 0.005
} -returnCodes error -result {PGOOD rose while the bench charger still held the store}

test carrier-edge-none {no edge is an error} -body {
    lassign [charge 2.0] times supply output
    ::poprail::bench::carrier_edge $times $supply $output 10e-6 0.005
} -returnCodes error -result {PGOOD never rose with the carrier on}

test carrier-edge-garbled {a garbled opening time or waveform is an error} -body {
    lassign [charge 1.100] times supply output
    list [catch {::poprail::bench::carrier_edge $times $supply $output ten 0.005}] \
         [catch {::poprail::bench::carrier_edge $times [lrange $supply 1 end] $output 10e-6 0.005}] \
         [catch {::poprail::bench::carrier_edge $times [lreplace $supply 30 30 x] $output 10e-6 0.005}]
} -result {1 1 1}

cleanupTests
