# ==============================================================================
# loop.tcl  reference loop gain and kick response
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::bench {}

set kick 20e-9     ;# A, current into or out of VREF
set ramp 10e-6     ;# s, power-up ramp of VSTORE

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# A deck of the cut netlist in the run folder.
proc loop_deck {name cells body nodesets} {
    set path [file join [::poprail::bench::folder] $name.sp]
    set channel [open $path w]
    puts $channel "* loop gain of the reference"
    puts $channel [::poprail::bench::slurp [::poprail::bench::setting header]]
    puts $channel $cells
    puts $channel $body
    puts $channel $nodesets
    puts $channel ".end"
    close $channel
    return $path
}

# Node A is cut at the gates that it drives (the multiplier's xm_b, the
# follower, its sink and the mirrors), and both feedback paths of the
# reference run through those gates. The diode xm_a stays on the driving side.
# A zero-volt source in series and a current into the cut (Middlebrook's
# double injection) keep the operating point and the loading on both sides.
# The nets are found in the netlist that the run simulates, the schematic or
# the flat extracted core.
proc loop_gain {} {
    set folder [::poprail::bench::folder]
    set text [::poprail::bench::slurp [::poprail::bench::setting netlist]]
    set parsed [::poprail::netlist::parse $text]
    lassign [::poprail::netlist::locate $parsed core xvref a] subckt node where
    lassign [::poprail::netlist::locate $parsed core xvref t] - - delay
    lassign [::poprail::netlist::cut $text $subckt $node] cells gates capacitors
    set cut xcore.$where
    set vdd [::poprail::bench::setting vdd]
    set body [string map [list @VDD@ $vdd @TRIM@ [::poprail::bench::trim_lines 16 vstore] \
        @A@ $cut @T@ xcore.$delay] {
.param av=1 ai=0
vstore   vstore 0 dc @VDD@ pwl(0 0 10u @VDD@)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
@TRIM@
vz       @A@_loop @A@ dc 0 ac {av}
iz       0 @A@_loop dc 0 ac {ai}

* The READY delay node has a second, spurious DC solution low, which the
* operating point finds. It is led to its settled level through 100 Mohm, and
* the bench stops when this draws more than 1 nA.
vhold    hold 0 @VDD@
rhold    hold @T@ 100meg
}]

    # The extracted core's operating point does not converge from zero at
    # ff_hot, so it starts from the end of a power-up of the same deck.
    set session [::poprail::spice::start [loop_deck settle $cells $body {}] [file join $folder settle.log]]
    set raw [file join $folder settle.raw]
    file delete $raw
    ::poprail::spice::send $session "option interp"
    ::poprail::spice::send $session "tran 50u 150u 0 0.1u uic"
    ::poprail::spice::send $session "set filetype=ascii"
    ::poprail::spice::send $session "write $raw"
    ::poprail::spice::stop $session

    set session [::poprail::spice::start [loop_deck loop $cells $body [::poprail::loop::nodesets $raw]] \
        [file join $folder loop.log]]
    ::poprail::spice::send $session "op"
    set text [::poprail::spice::send $session "print vhold#branch v(ready) v(vstore)"]
    if {![regexp {vhold#branch\s*=\s*(\S+)} $text -> hold] || ![regexp {v\(ready\)\s*=\s*(\S+)} $text -> ready]} {
        error "no operating point of the reference: $text"
    }
    if {abs($hold) > 1e-9 || $ready < 0.9 * $vdd} {
        error "the operating point is not the settled reference (hold current $hold A, READY $ready V)"
    }

    ::poprail::spice::send $session "ac dec 20 1 1g"
    ::poprail::spice::send $session "let tv = -v($cut) / v(${cut}_loop)"
    ::poprail::spice::send $session "alterparam av=0"
    ::poprail::spice::send $session "alterparam ai=1"
    ::poprail::spice::send $session "reset"
    ::poprail::spice::send $session "ac dec 20 1 1g"
    ::poprail::spice::send $session "let ti = vz#branch / (1 - vz#branch)"
    ::poprail::spice::send $session "let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)"
    ::poprail::spice::send $session "let gain_re = real(gain)"
    ::poprail::spice::send $session "let gain_im = imag(gain)"
    set file [file join $folder gain.txt]
    file delete $file
    ::poprail::spice::send $session "wrdata $file gain_re gain_im"
    ::poprail::spice::stop $session

    set data [::poprail::wave::read $file]
    puts "loop cut at $gates gates and $capacitors capacitors on node A ($cut)"
    return [::poprail::loop::margins [::poprail::wave::column $data frequency] \
        [::poprail::wave::column $data gain_re] [::poprail::wave::column $data gain_im]]
}

# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

# After power-up, 2 us of current into VREF and then out of it, 100 us apart.
proc kick_response {} {
    global kick ramp
    set vdd [::poprail::bench::setting vdd]
    set body [string map [list @VDD@ $vdd @RAMP@ $ramp @KICK@ $kick @TRIM@ [::poprail::bench::trim_lines 16 vstore]] {
.option trtol=1
vstore   vstore 0 pwl(0 0 @RAMP@ @VDD@)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
@TRIM@
ikick    0 vref pwl(0 0 150u 0 150.1u @KICK@ 152u @KICK@ 152.1u 0 250u 0 250.1u -@KICK@ 252u -@KICK@ 252.1u 0)
}]
    set session [::poprail::bench::session kick "kick into the reference loop" {} $body]
    set data [::poprail::spice::transient $session 20n 350u 0.1u {v(vref) v(ready) v(vstore)} \
        [file join [::poprail::bench::folder] kick.txt] uic]
    ::poprail::spice::stop $session

    set times [::poprail::wave::column $data time]
    set vref  [::poprail::wave::column $data v(vref)]
    set ready [::poprail::wave::value_at $times [::poprail::wave::column $data v(ready)] 149e-6]
    if {$ready < 0.9 * $vdd} {
        error "READY is low before the first kick"
    }
    set results {}
    foreach {start stop until} {150e-6 152.1e-6 250e-6 250e-6 252.1e-6 350e-6} {
        set final [::poprail::wave::mean $times $vref [expr {$start - 10e-6}] $start]
        lappend results [::poprail::loop::kick $times $vref $final $start $stop $until]
    }
    return $results
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

::poprail::bench::main {
    set margins [loop_gain]
    ::poprail::bench::figure loop_gain_dc   [expr {-[dict get $margins dc]}]
    ::poprail::bench::figure loop_gain_peak [dict get $margins peak]
    ::poprail::bench::figure gain_margin_db [dict get $margins gain_margin_db]
    if {[dict get $margins phase_margin_deg] ne {}} {
        ::poprail::bench::figure crossing_hz      [dict get $margins crossing]
        ::poprail::bench::figure phase_margin_deg [dict get $margins phase_margin_deg]
    } else {
        puts "the loop gain stays below 1 at every frequency, so it has no crossover and no phase margin"
    }

    set kicks [kick_response]
    set overshoot {}
    set settle {}
    foreach result $kicks direction {up down} {
        ::poprail::bench::figure kick_${direction}_pct [dict get $result excursion_pct]
        lappend overshoot [dict get $result overshoot_pct]
        lappend settle [expr {1e6 * [dict get $result settle]}]
    }
    ::poprail::bench::figure overshoot_pct  [::poprail::wave::worst $overshoot max]
    ::poprail::bench::figure kick_settle_us [::poprail::wave::worst $settle max]
}
