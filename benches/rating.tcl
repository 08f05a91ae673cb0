# ==============================================================================
# rating.tcl  worst terminal-pair voltage of every lv device
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::bench {}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# The macro behind the bond wire with the carrier off, code 16 and 100 kohm
# on VLOAD.
proc macro_body {profile} {
    return [::poprail::bench::supplied_body $profile [::poprail::bench::trim_lines 16 vstore]]
}

# The macro from 0 V on 250 uA, the carrier's current at 0 dBm, into the
# array and 1 nF behind the bond wire, carrier off, as in the start-clamp
# testbench.
proc clamp_body {} {
    return [string cat {
irect    0      vstore pwl(0 0 1u 250u)
lbond    vstore store  5n
cstore   store  storex 1n
resr     storex 0      20m
vsource  src    0      0
rsourcep src    srcp   25
rsourcen src    srcn   25
xmatch   srcp   srcn   rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rload    vload  0      100k
} [::poprail::bench::trim_lines 16 vstore]]
}

# The rectifier alone at 0 dBm (0.632 V peak differential EMF into 50 ohm)
# with the rail held at 1.50 V and its stages started at their shares of it.
# The run starts from an operating point under these .ic lines, not from
# uic, which would leave the inner plates of the kit's MIM capacitors at 0 V.
# The carrier rises over 20 ns, because one that starts at full amplitude
# against the initialised stages kicks stage 4 to twice its settled swing.
proc rect_body {} {
    return [string cat {
bsrcp    emfp 0 v=0.316*sin(2*pi*900e6*time)*min(time/20e-9, 1)
bsrcn    emfn 0 v=-0.316*sin(2*pi*900e6*time)*min(time/20e-9, 1)
rsrcp    emfp srcp 25
rsrcn    emfn srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 rect
vstore   vstore 0 1.50
} [::poprail::bench::stage_ics xdut 1.50]]
}

# Runs one case and returns its stress records. The devices are read from the
# same netlist text that the deck holds, so an extracted core is rated as it
# is simulated.
proc run_case {name title includes body step stop maxstep uic extra check} {
    set text [::poprail::bench::slurp [::poprail::bench::setting netlist]]
    foreach include $includes {
        append text \n [::poprail::bench::slurp $include]
    }
    append text \n $body
    set devices [::poprail::rating::devices $text]

    set vectors [::poprail::rating::vectors $devices]
    foreach vector $extra {
        if {$vector ni $vectors} {
            lappend vectors $vector
        }
    }
    set session [::poprail::bench::session $name $title $includes $body]
    set data [::poprail::spice::transient $session $step $stop $maxstep $vectors \
        [file join [::poprail::bench::folder] $name.txt] $uic]
    ::poprail::spice::stop $session
    {*}$check $data

    set records [::poprail::rating::stress $devices $data]
    puts "$name: [llength $devices] lv devices rated"
    return $records
}

# ------------------------------------------------------------------------------
# Checks that each case did what it stands for
# ------------------------------------------------------------------------------

proc share {data} {
    return [::poprail::wave::ratio [::poprail::wave::column $data v(pgood)] \
        [::poprail::wave::column $data v(vstore)]]
}

proc started {data} {
    if {[lindex [share $data] end] < 0.9} {
        error "PGOOD is low at the end of the start-up at 1.50 V"
    }
}

proc switched {data} {
    set times [::poprail::wave::column $data time]
    set edges [::poprail::wave::edges $times [share $data] 0.5 20e-6]
    if {$edges < 2} {
        error "PGOOD switched $edges times on the triangle, not both ways"
    }
}

proc carried {data} {
    set times [::poprail::wave::column $data time]
    set swing [::poprail::wave::peak_to_peak $times \
        [::poprail::wave::column $data v(rfp)] 200e-9 300e-9]
    if {$swing < 0.1} {
        error "RFP swings only $swing V, so the carrier did not reach the rectifier"
    }
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

::poprail::bench::main {
    set macro {circuits/pop_rail.sp benches/loads/lmatch.sp}
    set records {}
    set cases {}

    # start-up from 0 V to 1.50 V in 10 us
    set body [macro_body {0 0 10u 1.5}]
    set found [run_case startup "rating: start-up to 1.50 V" $macro $body \
        20n 150u 0.1u uic {v(pgood) v(vstore)} started]
    lappend cases startup $found

    # triangle from 0 V to 1.50 V and back at 5 mV/us
    set body [macro_body {0 0 300u 1.5 600u 0}]
    set found [run_case triangle "rating: triangle to 1.50 V" $macro $body \
        100n 600u 0.5u uic {v(pgood) v(vstore)} switched]
    lappend cases triangle $found

    # start from 0 V on 250 uA into 1 nF, held by the start-up clamp
    set found [run_case clamp "rating: start on 250 uA into 1 nF" $macro [clamp_body] \
        20n 250u 0.1u uic {v(pgood) v(vstore)} started]
    lappend cases clamp $found

    # rectifier at 0 dBm into 1.50 V
    set found [run_case rect "rating: rectifier at 0 dBm into 1.50 V" {benches/loads/lmatch.sp} \
        [rect_body] 20p 300n 20p {} {v(rfp)} carried]
    lappend cases rect $found

    dict for {name found} $cases {
        set worst [::poprail::rating::worst $found]
        puts [format "%s: worst %s %s %.4f V at %.3g s" $name [dict get $worst path] \
            [dict get $worst pair] [dict get $worst value] [dict get $worst time]]
        foreach record [::poprail::rating::over $found] {
            puts [format "%s: over the rating %s %s %.4f V" $name [dict get $record path] \
                [dict get $record pair] [dict get $record value]]
        }
        ::poprail::bench::figure ${name}_v [dict get $worst value]
        lappend records {*}$found
    }

    set worst [::poprail::rating::worst $records]
    puts [format "worst device %s, pair %s" [dict get $worst path] [dict get $worst pair]]
    ::poprail::bench::figure worst_v [dict get $worst value]
}
