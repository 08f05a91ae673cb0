# ==============================================================================
# model.tcl  fits and runs the Verilog-A model of the macro
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::modelbench {
    variable emf     0.200            ;# V, peak EMF of the 50 ohm source, -10 dBm
    variable pav     100e-6           ;# W, available power of that source
    variable compare 1.20             ;# V, VSTORE of the comparison
    variable fits    {0.6 0.9 1.5}    ;# V, VSTORE of the rectifier fit
    variable sink    20e-6            ;# A, limiter current at the middle fit level
    variable spacing 0.010            ;# V, between the limiter's fit levels
    variable sweep   1e3              ;# V/s, ramp through the limiter's knee
    variable rise    10e3             ;# V/s, ramp through the rising threshold
    variable fall    1e3              ;# V/s, ramp through the falling threshold
    variable chunk   0.25             ;# s, model transient between checks
    variable chunks  20               ;# checks at most
    variable window  20e-3            ;# s, end of the charge that must be flat
    variable span    1e-3             ;# V, largest movement in that window
}

# ------------------------------------------------------------------------------
# Transistor rectifier
# ------------------------------------------------------------------------------

# The rectifier of the run's netlist into a held rail, as the rect testbench
# drives it. The stage rails start at equal shares of the held level and each
# latch in the state that it holds with the carrier off, so that 200 ns of
# carrier settle it.
proc ::poprail::modelbench::rectifier {level emf} {
    set name rect_[string map {. p} $level]
    set body [string map [list @EMF@ [expr {$emf / 2.0}] @LEVEL@ $level @IC@ [::poprail::bench::stage_ics xdut $level]] {
vsrcp  emfp 0    sin(0 @EMF@  900meg)
vsrcn  emfn 0    sin(0 -@EMF@ 900meg)
rsrcp  emfp srcp 25
rsrcn  emfn srcn 25
xmatch srcp srcn rfp rfn lmatch
xdut   rfp rfn vstore 0 rect
vhold  vstore 0 @LEVEL@
@IC@
}]
    set session [::poprail::bench::session $name "rectifier into $level V" {benches/loads/lmatch.sp} $body]
    set data [::poprail::spice::transient $session 20p 300n 0 {vhold#branch} \
        [file join [::poprail::bench::folder] $name.txt]]
    ::poprail::spice::stop $session

    # the two halves of the last 100 ns must agree within 2%
    set times [::poprail::wave::column $data time]
    set current [::poprail::wave::column $data vhold#branch]
    set first  [::poprail::wave::mean $times $current 200e-9 250e-9]
    set second [::poprail::wave::mean $times $current 250e-9 300e-9]
    if {abs($first - $second) > 0.02 * abs($second)} {
        error "rectifier into $level V not settled: [expr {1e6 * $first}] and [expr {1e6 * $second}] uA"
    }
    return [expr {0.5 * ($first + $second)}]
}

# ------------------------------------------------------------------------------
# Detector, limiter and idle current
# ------------------------------------------------------------------------------

# The macro's blocks at the trimmed code on a forced VSTORE: power-up to
# 1.20 V and a hold past READY, a slow ramp from 1.30 to 1.50 V through the
# limiter's knee, a slow fall through the falling threshold and a faster
# rise through the rising one. The limiter and a second load switch, loaded
# to about 200 uA, have their own supply sources, so the rest is the idle
# current. A single switch with the resistor on VLOAD stalled the time step
# 1 ns into the run at tt, so the second switch stays, and PGOOD drives two
# switch gates here in place of one.
proc ::poprail::modelbench::blocks {code rising} {
    variable rise
    variable fall
    variable sweep
    set top  [expr {$rising - 0.05}]
    set low  [expr {$rising - 0.25}]
    set points [list 0 0 10e-6 1.2 150e-6 1.2 160e-6 1.30 [expr {160e-6 + 0.20 / $sweep}] 1.50]
    set last [lindex $points end-1]
    lappend points [expr {$last + 10e-6}] $top [expr {$last + 10e-6 + ($top - $low) / $fall}] $low
    set last [lindex $points end-1]
    lappend points [expr {$last + 10e-6}] $low [expr {$last + 10e-6 + (1.25 - $low) / $rise}] 1.25
    set stop [lindex $points end-1]
    set body [string map [list @POINTS@ $points @TRIM@ [::poprail::bench::trim_lines $code vstore] @IC@ [::poprail::bench::stage_ics xrect 1.2]] {
.option trtol=1 klu
vsupply  vstore 0 pwl(@POINTS@)
vsource  src    0 0
rsourcep src    srcp 25
rsourcen src    srcn 25
xmatch   srcp srcn rfp rfn lmatch
xrect    rfp rfn vstore 0 rect
xarray   vstore 0 array
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
vlimit   vstore limitpin 0
xlimit   limitpin 0 vref ltap ilim ready limit
vswitch  vstore switchpin 0
xswitch  switchpin 0 vload2 pgood ready lsw
rload2   vload2 0 6k
@TRIM@
@IC@
}]
    set session [::poprail::bench::session blocks "macro blocks at code $code" {benches/loads/lmatch.sp} $body]
    set vectors {v(vstore) v(pgood) v(vload2) vsupply#branch vlimit#branch vswitch#branch}
    set data [::poprail::spice::transient $session 100n $stop 0.5u $vectors \
        [file join [::poprail::bench::folder] blocks.txt] uic]
    ::poprail::spice::stop $session
    return $data
}

# Capacitance of the array at 1.20 V from its admittance at 1 MHz, and its
# series resistance at the resonance of that capacitance with the 5 nH bond
# wire. The source current flows out of the array, so the admittance is its
# negative.
proc ::poprail::modelbench::array {} {
    set body {
vport  port 0 dc 1.2 ac 1
xarray port 0 array
}
    set session [::poprail::bench::session array "array admittance at 1.20 V" {} $body]
    lassign [admittance $session 1e6] real imaginary
    set cap [lindex [::poprail::model::series 1e6 [expr {-$real}] [expr {-$imaginary}]] 0]
    set resonance [expr {1 / (2 * acos(-1) * sqrt(5e-9 * $cap))}]
    lassign [admittance $session $resonance] real imaginary
    ::poprail::spice::stop $session
    set esr [lindex [::poprail::model::series $resonance [expr {-$real}] [expr {-$imaginary}]] 1]
    return [list $cap $esr $resonance]
}

proc ::poprail::modelbench::admittance {session frequency} {
    ::poprail::spice::send $session "destroy all"
    ::poprail::spice::send $session "ac lin 1 $frequency $frequency"
    set text [::poprail::spice::send $session "print real(vport#branch) imag(vport#branch)"]
    if {![regexp {real\(vport#branch\)\s*=\s*(\S+)} $text -> real]
        || ![regexp {imag\(vport#branch\)\s*=\s*(\S+)} $text -> imaginary]
        || ![string is double -strict $real] || ![string is double -strict $imaginary]} {
        error "no admittance of the array at $frequency Hz: [string trim $text]"
    }
    return [list $real $imaginary]
}

# Figures of the block run, from the hold at 1.20 V, the ramp through the
# limiter's knee and the two threshold ramps.
proc ::poprail::modelbench::reduce {data rising} {
    variable sink
    variable spacing
    variable sweep
    variable rise
    set settings [dict create sink $sink spacing $spacing hold {130e-6 150e-6} \
        ramp [list 160e-6 [expr {160e-6 + 0.20 / $sweep}]] rise $rise]
    return [::poprail::model::block_figures $data $rising $settings]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

proc ::poprail::modelbench::library {} {
    set path [file normalize build/model/pop_rail.osdi]
    if {![file readable $path]} {
        error "no compiled model $path (make model)"
    }
    return $path
}

proc ::poprail::modelbench::card {name parameters} {
    set fields {}
    dict for {key value} $parameters {
        lappend fields [format "+ %-7s = %.8g" $key $value]
    }
    return ".model $name pop_rail\n[join $fields \n]"
}

# The trapezoidal rule rings on the detector's state when a time step spans
# many of its time constants, so the model decks integrate with gear.
proc ::poprail::modelbench::model_session {name title parameters body} {
    set path [file join [::poprail::bench::folder] $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [card fitted $parameters]
    puts $channel [card dark [dict replace $parameters pav 0]]
    puts $channel ".option method=gear"
    puts $channel $body
    puts $channel ".control\npre_osdi [library]\n.endc"
    puts $channel ".end"
    close $channel
    return [::poprail::spice::start $path [file join [::poprail::bench::folder] $name.log]]
}

# The model's delivered current into a held rail: its supply current with
# the carrier on less that with the carrier off, so that the bias and the
# limiter cancel.
proc ::poprail::modelbench::model_current {parameters level} {
    set body [string map [list @LEVEL@ $level] {
vlit   lit  0 @LEVEL@
nlit   lit  0 litload litgood fitted
rlit   litload 0 100k
vdark  dark 0 @LEVEL@
ndark  dark 0 darkload darkgood dark
rdark  darkload 0 100k
}]
    set session [model_session hold "model into $level V" $parameters $body]
    ::poprail::spice::send $session "op"
    set text [::poprail::spice::send $session "print vlit#branch vdark#branch"]
    ::poprail::spice::stop $session
    if {![regexp {vlit#branch\s*=\s*(\S+)} $text -> lit] || ![regexp {vdark#branch\s*=\s*(\S+)} $text -> dark]} {
        error "no operating point of the model: [string trim $text]"
    }
    return [expr {$lit - $dark}]
}

# The model charges the 1 uF store through the bond wire from 0 V, with
# 100 kohm on VLOAD, until PGOOD has risen and the rail has settled.
proc ::poprail::modelbench::charge {parameters} {
    variable chunk
    variable chunks
    variable window
    variable span
    set body {
nmacro vstore 0 vload pgood fitted
lbond  vstore store 5n
cstore store storex 1u
resr   storex 0 20m
rload  vload 0 100k
}
    set folder [::poprail::bench::folder]
    set session [model_session charge "model charge from 0 V" $parameters $body]
    set vectors {v(vstore) v(pgood) v(vload)}
    ::poprail::spice::send $session "save [join $vectors]"
    ::poprail::spice::send $session "stop when time > $chunk"
    ::poprail::spice::send $session "tran 10u [expr {$chunk * ($chunks + 1)}] 0 50u uic"
    set path [file join $folder charge.txt]
    set level {}
    for {set step 1} {$step <= $chunks} {incr step} {
        file delete $path
        ::poprail::spice::send $session "wrdata $path [join $vectors]"
        set data [::poprail::wave::read $path]
        set times [::poprail::wave::column $data time]
        set supply [::poprail::wave::column $data v(vstore)]
        set level [::poprail::model::settled $times $supply $window $span]
        if {$level ne {}} {
            break
        }
        ::poprail::spice::send $session "delete all"
        ::poprail::spice::send $session "stop when time > [expr {$chunk * ($step + 1)}]"
        ::poprail::spice::send $session "resume"
    }
    ::poprail::spice::stop $session

    # A part whose PGOOD never rises has no rise time, and one whose load
    # drains the store faster than the carrier fills it cycles between the
    # thresholds and has no settled rail.
    set share [::poprail::wave::ratio [::poprail::wave::column $data v(pgood)] $supply]
    set rose  [::poprail::wave::crossing $times $share 0.5 rise]
    set edges [::poprail::wave::edges $times $share 0.5]
    set vload [::poprail::wave::value_at $times [::poprail::wave::column $data v(vload)] [lindex $times end]]
    return [dict create rose $rose level $level edges $edges vload $vload]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

::poprail::bench::main {
    namespace eval ::poprail::modelbench {

        # blocks at this corner
        lassign [array] cap esr resonance
        set points {}
        foreach level $fits {
            lappend points [list $level [rectifier $level $emf]]
        }
        lassign [::poprail::model::quadratic $points] c0 c1 c2
        lassign [::poprail::bench::trimmed_detector] code rising
        set blocks [reduce [blocks $code $rising] $rising]
        lassign [::poprail::model::logistic [dict get $blocks limiter]] ilim vknee vwidth

        # fit
        set parameters [dict create pav $pav pfit $pav c0 $c0 c1 $c1 c2 $c2 cap $cap esr $esr \
            ilim $ilim vknee $vknee vwidth $vwidth vrise $rising vfall [dict get $blocks vfall] \
            tau [expr {[dict get $blocks delay] / log(2)}] gon [dict get $blocks gon] ibias [dict get $blocks idle]]
        foreach {name key scale} {
            fit_c0_ua     c0     1e6
            fit_c1_ua_v   c1     1e6
            fit_c2_ua_v2  c2     1e6
            fit_cap_pf    cap    1e12
            fit_esr_ohm   esr    1
            fit_ilim_ma   ilim   1e3
            fit_vknee_v   vknee  1
            fit_vwidth_mv vwidth 1e3
            fit_vrise_v   vrise  1
            fit_vfall_v   vfall  1
            fit_tau_us    tau    1e6
            fit_gon_ms    gon    1e3
            fit_ibias_ua  ibias  1e6
        } {
            ::poprail::bench::figure $name [expr {$scale * [dict get $parameters $key]}]
        }
        ::poprail::bench::figure code $code

        # comparison at 1.20 V
        set transistors [rectifier $compare $emf]
        set model [model_current $parameters $compare]
        ::poprail::bench::figure rect_ua   [expr {1e6 * $transistors}]
        ::poprail::bench::figure idc_ua    [expr {1e6 * $model}]
        ::poprail::bench::figure error_pct [::poprail::model::error_pct $model $transistors]

        # charge from 0 V
        set charge [charge $parameters]
        if {[dict get $charge rose] ne {}} {
            ::poprail::bench::figure t_pgood_ms [expr {1e3 * [dict get $charge rose]}]
        } else {
            puts "the model's PGOOD did not rise, so there is no t_pgood_ms"
        }
        ::poprail::bench::figure pgood_edges [dict get $charge edges]
        if {[dict get $charge level] ne {}} {
            ::poprail::bench::figure settled_v [dict get $charge level]
            ::poprail::bench::figure vload_v   [dict get $charge vload]
        } else {
            puts "the model's rail did not settle within [expr {$chunk * $chunks}] s, so there is no settled_v"
        }
    }
}
