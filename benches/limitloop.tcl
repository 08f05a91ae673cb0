# ==============================================================================
# limitloop.tcl  loop gain of the shunt limiter at its knee
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::bench {}

# Current into the rail at each bias point: the shunt's 250 uA at the top of
# the carrier's range and 30 uA near -10 dBm, each with the 15 uA of the
# 100 kohm load on VLOAD.
set currents {265e-6 45e-6}
set knee     1.42      ;# V, rail at which the feed gives that current
set drop     2.65      ;# V, across the feed's resistor
set settle   300e-6    ;# s, start from 0 V on the small store

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc loop_deck {name cells body nodesets} {
    set path [file join [::poprail::bench::folder] $name.sp]
    set channel [open $path w]
    puts $channel "* loop gain of the limiter"
    puts $channel [::poprail::bench::slurp [::poprail::bench::setting header]]
    puts $channel $cells
    foreach include {circuits/pop_rail.sp benches/loads/lmatch.sp} {
        puts $channel ".include [file normalize $include]"
    }
    puts $channel $body
    puts $channel $nodesets
    puts $channel ".end"
    close $channel
    return $path
}

# The macro fed from a source behind a resistor that gives the rectifier's
# current at the knee. The resistor stands for the rectifier's own output
# resistance, because with an ideal current the operating point does not
# converge. The array is on chip and the bond wire and store off chip,
# carrier off, 100 kohm on VLOAD, code 16. The loop is cut at the gate of
# the shunt xm_sh, through which every path from the rail back to the rail
# runs, by a zero-volt source in series and a current into the cut
# (Middlebrook's double injection).
proc loop_body {current} {
    global knee drop
    set feed [expr {$knee + $drop}]
    set resistance [expr {$drop / $current}]
    return [string map [list @V@ $feed @R@ $resistance @TRIM@ [::poprail::bench::trim_lines 16 vstore]] {
.param av=1 ai=0 cstore=1u
vfeed    feed   0      dc @V@ pwl(0 0 1u @V@)
rfeed    feed   vstore @R@
lbond    vstore store  5n
cstore   store  storex {cstore}
resr     storex 0      20m
vsource  src    0      0
rsourcep src    srcp   25
rsourcen src    srcn   25
xmatch   srcp   srcn   rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rload    vload  0      100k
@TRIM@
vz       xdut.xlimit.g_loop xdut.xlimit.g dc 0 ac {av}
iz       0 xdut.xlimit.g_loop dc 0 ac {ai}
}]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# The operating point with the 1 uF store starts from the end of a start-up
# on a 1 nF store of the same deck, because from zero it does not find the
# settled reference. Returns the margins and the rail and shunt current at
# the operating point.
proc loop_gain {current} {
    global settle
    set folder [::poprail::bench::folder]
    set text [::poprail::bench::slurp [::poprail::bench::setting netlist]]
    lassign [::poprail::netlist::cut $text limit g] cells gates capacitors
    set tag [format "%.0fu" [expr {$current * 1e6}]]
    set body [loop_body $current]

    set session [::poprail::spice::start [loop_deck settle_$tag $cells $body {}] \
        [file join $folder settle_$tag.log]]
    set raw [file join $folder settle_$tag.raw]
    file delete $raw
    ::poprail::spice::send $session "alterparam cstore=1n"
    ::poprail::spice::send $session "reset"
    ::poprail::spice::send $session "option interp"
    ::poprail::spice::send $session "tran [expr {$settle / 6}] $settle 0 0.1u uic"
    ::poprail::spice::send $session "set filetype=ascii"
    ::poprail::spice::send $session "write $raw"
    ::poprail::spice::stop $session

    set session [::poprail::spice::start [loop_deck loop_$tag $cells $body [::poprail::loop::nodesets $raw]] \
        [file join $folder loop_$tag.log]]
    ::poprail::spice::send $session "op"
    set text [::poprail::spice::send $session "print v(vstore) v(xdut.ready) v(xdut.xlimit.g) i(vz)"]
    foreach name {vstore ready gate} pattern {{v\(vstore\)} {v\(xdut\.ready\)} {v\(xdut\.xlimit\.g\)}} {
        if {![regexp "$pattern\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no operating point of the limiter: $text"
        }
        set $name $value
    }
    if {$ready < 0.9 * $vstore || $vstore < 1.2 || $vstore > 1.6} {
        error "the operating point is not the limiter at its knee (VSTORE $vstore V, READY $ready V)"
    }

    ::poprail::spice::send $session "ac dec 20 1 1g"
    ::poprail::spice::send $session "let tv = -v(xdut.xlimit.g) / v(xdut.xlimit.g_loop)"
    ::poprail::spice::send $session "alterparam av=0"
    ::poprail::spice::send $session "alterparam ai=1"
    ::poprail::spice::send $session "reset"
    ::poprail::spice::send $session "ac dec 20 1 1g"
    ::poprail::spice::send $session "let ti = vz#branch / (1 - vz#branch)"
    ::poprail::spice::send $session "let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)"
    ::poprail::spice::send $session "let gain_re = real(gain)"
    ::poprail::spice::send $session "let gain_im = imag(gain)"
    set file [file join $folder gain_$tag.txt]
    file delete $file
    ::poprail::spice::send $session "wrdata $file gain_re gain_im"
    ::poprail::spice::stop $session

    set data [::poprail::wave::read $file]
    puts "loop at $tag: cut at $gates gates on the shunt gate G, VSTORE $vstore V, shunt gate $gate V"
    return [::poprail::loop::margins [::poprail::wave::column $data frequency] \
        [::poprail::wave::column $data gain_re] [::poprail::wave::column $data gain_im]]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

::poprail::bench::main {
    set phases {}
    set gains {}
    foreach current $currents {
        set margins [loop_gain $current]
        set tag [format "%.0fu" [expr {$current * 1e6}]]
        ::poprail::bench::figure loop_gain_dc_$tag [dict get $margins dc]
        ::poprail::bench::figure gain_margin_db_$tag [dict get $margins gain_margin_db]
        if {[dict get $margins phase_margin_deg] eq {}} {
            error "the limiter's loop gain stays below 1 at $tag, so it has no crossover"
        }
        ::poprail::bench::figure crossing_hz_$tag [dict get $margins crossing]
        ::poprail::bench::figure phase_margin_deg_$tag [dict get $margins phase_margin_deg]
        lappend phases [dict get $margins phase_margin_deg]
    }
    ::poprail::bench::figure phase_margin_deg [::poprail::wave::worst $phases min]
}
