# ==============================================================================
# test_chatter.tcl  tests of the PGOOD edge count in benches/chatter.sp
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] poprail_chatter_[pid]]
file mkdir $folder

# The count and the choice of the worse code are taken from the bench itself
set handle [open [file join $root benches chatter.sp]]
set bench [read $handle]
close $handle
if {![regexp {\* Count PGOOD edges\n(.*?)\n\s*destroy all} $bench -> count]} {error "no edge count in chatter.sp"}
if {![regexp {(if \$\?edges16.*?print pgood_edges)} $bench -> worse]} {error "no worse-code choice in chatter.sp"}

# Runs the count on a PGOOD waveform against a VSTORE ramp and returns the
# edges, or "none" when the bench would give no figure.
proc edges {pgood {vstore "pwl(0 0 10u 1.05 100u 1.05 300u 1.15)"} {stop 300u}} {
    set deck [file join $::folder count.sp]
    set handle [open $deck w]
    puts $handle "chatter count test\nvstore vstore 0 $vstore\nvpgood pgood 0 $pgood\nrload pgood 0 1meg\n.control"
    puts $handle "foreach code 16\nsave v(vstore) v(pgood)\ntran 100n $stop 0 0.5u\n$::count\ndestroy all\nend"
    puts $handle "if \$?edges16\necho \"result \$edges16\"\nelse\necho \"result none\"\nend\n.endc\n.end"
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {result (\S+)} $log -> result]} {error "no result in the log:\n$log"}
    return [expr {$result eq "none" ? $result : round($result)}]
}

# Runs the choice of the worse code with the given per-code counts and
# returns the printed figure, or "none".
proc worse {settings} {
    set deck [file join $::folder worse.sp]
    set handle [open $deck w]
    puts $handle "chatter worse test\nrdummy a 0 1k\n.control"
    foreach {name value} $settings {puts $handle "set $name = $value"}
    puts $handle "$::worse\n.endc\n.end"
    close $handle
    catch {exec ngspice -b $deck 2>@1} log
    if {[regexp {pgood_edges\s*=\s*(\S+)} $log -> figure]} {return [expr {round($figure)}]}
    return none
}

# ------------------------------------------------------------------------------
# Edge count
# ------------------------------------------------------------------------------

test count-single {one clean rise counts one edge} -body {
    edges "pwl(0 0 150u 0 150.1u 1.1 300u 1.15)"
} -result 1

test count-chatter {rise, fall, rise count three, and edges before the ramp none} -body {
    edges "pwl(0 0 50u 0 50.1u 1.05 60u 1.05 60.1u 0 150u 0 150.1u 1.1 160u 1.1 160.1u 0 170u 0 170.1u 1.1 300u 1.15)"
} -result 3

test count-ratio {a dip below half of VSTORE counts, one above it does not} -body {
    list [edges "pwl(0 0 150u 0 150.1u 1.1 200u 1.1 200.1u 0.52 210u 0.52 210.1u 1.1 300u 1.15)"] \
         [edges "pwl(0 0 150u 0 150.1u 1.1 200u 1.1 200.1u 0.6 210u 0.6 210.1u 1.1 300u 1.15)"]
} -result {3 1}

test count-high-start {PGOOD high at the start of the ramp gives no figure} -body {
    edges "pwl(0 0 50u 0 50.1u 1.05 300u 1.15)"
} -result none

test count-low-end {PGOOD low at the end of the ramp gives no figure} -body {
    edges "pwl(0 0 150u 0 150.1u 1.1 160u 1.1 160.1u 0 300u 0)"
} -result none

test count-short-run {a run that stops before the ramp ends gives no figure} -body {
    edges "pwl(0 0 150u 0 150.1u 1.1 300u 1.15)" "pwl(0 0 10u 1.05 100u 1.05 300u 1.15)" 250u
} -result none

test count-missing {a PGOOD vector that is missing gives no figure} -body {
    set saved $::count
    set ::count [string map {v(pgood) v(nowhere)} $::count]
    try {edges "pwl(0 0 150u 0 150.1u 1.1 300u 1.15)"} finally {set ::count $saved}
} -result none

# ------------------------------------------------------------------------------
# Worse code
# ------------------------------------------------------------------------------

test worse-both-orders {the larger count is printed whichever code has it} -body {
    list [worse {edges16 3 edges31 1}] [worse {edges16 1 edges31 5}]
} -result {3 5}

test worse-missing {a code without a figure leaves no figure} -body {
    list [worse {edges16 1}] [worse {edges31 1}]
} -result {none none}

file delete -force $folder
cleanupTests
