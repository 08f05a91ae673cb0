# ==============================================================================
# bench.tcl  shared steps of the command benches
# ==============================================================================

namespace eval ::poprail::bench {
    variable folder {}
}

# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------

# A setting that the sign-off run passes in the environment. A missing one
# stops the bench, because a figure made without it would not be this corner's.
proc ::poprail::bench::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        error "the environment holds no $key"
    }
    return $::env($key)
}

proc ::poprail::bench::folder {} {
    variable folder
    if {$folder eq {}} {
        set folder [setting dir]
        file mkdir $folder
    }
    return $folder
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc ::poprail::bench::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a deck from the run's model header, the run's cell netlist, the
# project files named in 'includes' and a body. The header and netlist are
# copied in, so the deck stands on its own in the run folder.
proc ::poprail::bench::deck {name title includes body} {
    set path [file join [folder] $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [slurp [setting header]]
    puts $channel [slurp [setting netlist]]
    foreach include $includes {
        puts $channel ".include [file normalize $include]"
    }
    puts $channel $body
    puts $channel ".end"
    close $channel
    return $path
}

proc ::poprail::bench::session {name title includes body} {
    set path [deck $name $title $includes $body]
    return [::poprail::spice::start $path [file join [folder] $name.log]]
}

# ------------------------------------------------------------------------------
# Stimulus lines
# ------------------------------------------------------------------------------

# TRIM pins of one instance, each through 100 kohm to VSTORE or VSS. The off
# resistor of each pair is 1e12 ohm so that the tester can move the code with
# alter. Prefix names the resistors (rtrim4h ...) and nodes (trim4 ...).
proc ::poprail::bench::trim_lines {code supply {prefix trim}} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        set high [expr {($code >> $bit) & 1}]
        set on  $::poprail::tester::drive
        set off $::poprail::tester::open
        lappend lines [format "r%s%dh %-8s %s%d %s" $prefix $bit $supply $prefix $bit [expr {$high ? $on : $off}]]
        lappend lines [format "r%s%dl %s%d %-8s %s" $prefix $bit $prefix $bit 0 [expr {$high ? $off : $on}]]
    }
    return [join $lines \n]
}

# .ic line of the rectifier instance 'instance' with its inner rails at equal
# shares of 'level' and each stage latch in the state that it holds with the
# carrier off.
proc ::poprail::bench::stage_ics {instance level} {
    set share [expr {$level / 4.0}]
    set nodes {}
    foreach index {1 2 3} {
        lappend nodes [format "v(%s.v%d)=%.4f" $instance $index [expr {$index * $share}]]
    }
    foreach index {1 2 3 4} {
        lappend nodes [format "v(%s.a%d)=%.4f" $instance $index [expr {$index * $share}]] \
            [format "v(%s.b%d)=%.4f" $instance $index [expr {($index - 1) * $share}]]
    }
    return ".ic [join $nodes]"
}

# The detector core and the load switch, as the tester contacts them: VSTORE
# forced through a probe resistance and VLOAD open. The core comes from the
# run's cell netlist, which holds the extracted core. The truncation
# tolerance is tightened because with the default one the time step stalls
# at the comparator's edges. KLU solves the extracted core's matrix in about
# two thirds of the time of the default solver.
proc ::poprail::bench::detector_body {code} {
    return [string map [list @TRIM@ [trim_lines $code vstore]] {
.option trtol=1 klu
vforce   force  0      pwl(0 0 1 0)
rprobe   force  vstore 10
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
xcw_pgood pgood 0 cparasitic c=10f
xcw_ready ready 0 cparasitic c=10f
@TRIM@
}]
}

# The macro behind the bond wire with the carrier off and 100 kohm on VLOAD,
# supplied from the far end of the wire by the piecewise-linear 'profile'.
# 'pins' drives the TRIM pins. The truncation tolerance is tightened for the
# comparator's edges.
proc ::poprail::bench::supplied_body {profile pins} {
    return [string map [list @PROFILE@ $profile @PINS@ $pins] {
.option trtol=1
vsupply  supply 0 pwl(@PROFILE@)
lbond    supply vstore 5n
vsource  src    0 0
rsourcep src    srcp 25
rsourcen src    srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rload    vload  0 100k
@PINS@
}]
}

# The whole macro as the chip holds it. The deck's body instantiates xdut.
proc ::poprail::bench::macro_session {name title body} {
    set includes {circuits/pop_rail.sp benches/loads/lmatch.sp}
    return [session $name $title $includes $body]
}

# ------------------------------------------------------------------------------
# Trimmed part
# ------------------------------------------------------------------------------

# Rising threshold: a coarse ramp finds it, a medium one narrows it and a
# slow one measures it. Each faster ramp reads high by its rate times the
# detector's latency (at most 4 us), so the next window starts below.
proc ::poprail::bench::measured_threshold {part low high} {
    set coarse [{*}$part rising $low $high 10e3]
    if {$coarse eq {}} {
        error "PGOOD never rose on the coarse ramp from $low to $high V"
    }
    set medium [{*}$part rising [expr {$coarse - 0.05}] [expr {$coarse + 0.01}] 2e3]
    if {$medium eq {}} {
        error "PGOOD never rose on the medium ramp near $coarse V"
    }
    set fine [{*}$part rising [expr {$medium - 0.012}] [expr {$medium + 0.004}]]
    if {$fine eq {}} {
        error "PGOOD never rose on the slow ramp near $medium V"
    }
    return $fine
}

# Rising threshold near a known estimate, from one slow ramp of 15 mV either
# side of it: for a part whose threshold has just been measured at another
# temperature, where the drift is a few millivolts.
proc ::poprail::bench::threshold_near {part estimate} {
    if {![string is double -strict $estimate]} {
        error "estimate '$estimate' is not a number"
    }
    set fine [{*}$part rising [expr {$estimate - 0.015}] [expr {$estimate + 0.015}]]
    if {$fine eq {}} {
        error "PGOOD was high at or never rose within 15 mV of $estimate V"
    }
    return $fine
}

# Rising threshold from one slow ramp around an estimate, or from the coarse,
# medium and slow ramps between 'low' and 'high' when it lies outside.
proc ::poprail::bench::threshold_around {part estimate low high} {
    if {![string is double -strict $estimate]} {
        error "estimate '$estimate' is not a number"
    }
    set fine [{*}$part rising [expr {$estimate - 0.015}] [expr {$estimate + 0.015}]]
    if {$fine ne {}} {
        return $fine
    }
    return [measured_threshold $part $low $high]
}

# Trims the detector of this corner and sample at 27 C, then measures its
# rising threshold at the corner's own temperature near the target, which the
# trimmed code lies within half a step of at 27 C. Returns the code, that
# threshold and the time from the start of a power-up to READY at this
# corner.
proc ::poprail::bench::trimmed_detector {} {
    set folder  [folder]
    set session [session detector "detector for the production trim" {} \
        [detector_body 16]]
    set part [::poprail::tester::part $session $folder]
    set code [::poprail::trim::run $part]
    {*}$part temp [setting temp]
    set threshold [threshold_near $part $::poprail::trim::target]
    set ready [{*}$part ready]
    ::poprail::spice::stop $session
    return [list $code $threshold $ready]
}

# ------------------------------------------------------------------------------
# Power-up on the carrier
# ------------------------------------------------------------------------------

# PGOOD's rising edge after the bench charger opened at 'opened', with the
# carrier alone charging the store. Returns the edge's time, VSTORE there and
# VSTORE as the charger opened. An edge before the charger opened, or less
# than 'alone' volts above its last level, is an error, because the figure
# would then be the charger's and not the carrier's.
proc ::poprail::bench::carrier_edge {times supply pgood opened alone} {
    if {![string is double -strict $opened] || ![string is double -strict $alone]} {
        error "opening time '$opened' or rise '$alone' is not a number"
    }
    set share [::poprail::wave::ratio $pgood $supply]
    set edge  [::poprail::wave::crossing $times $share 0.5 rise [lindex $times 0]]
    if {$edge eq {}} {
        error "PGOOD never rose with the carrier on"
    }
    if {$edge < $opened} {
        error "PGOOD rose while the bench charger still held the store"
    }
    set released [::poprail::wave::value_at $times $supply $opened]
    set level    [::poprail::wave::value_at $times $supply $edge]
    if {$level - $released < $alone} {
        error [format "PGOOD rose %.2f mV above the charger's last level, before the carrier alone had charged %.1f mV" \
            [expr {1e3 * ($level - $released)}] [expr {1e3 * $alone}]]
    }
    return [list $edge $level $released]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ::poprail::bench::figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name has no value ('$value')"
    }
    puts [format "%s = %.6g" $name $value]
}

# Runs a bench body and turns any error into a message on stderr and a
# non-zero exit, so that a bench that could not finish prints no figure.
proc ::poprail::bench::main {script} {
    if {[catch {uplevel #0 $script} message options]} {
        puts stderr "bench failed: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}
