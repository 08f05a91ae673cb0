# ==============================================================================
# test_rating.tcl  tests of the netlist reading and the device rating
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require poprail

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [::poprail::bench::slurp [file join $::cases $name]]
}

proc summary {devices} {
    set result {}
    foreach device $devices {
        lappend result [dict get $device path] [dict get $device nodes]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

test devices-hierarchical {lv devices of a nested netlist with ngspice's node names} -body {
    summary [::poprail::rating::devices [case rating_hier.sp]]
} -result {xdut.xlow.xm_n {xdut.xlow.mid xdut.bias 0 0} xdut.xm_p {out xdut.bias vdd vdd} m1 {out vdd 0 0}}

test devices-flat {lv devices of a flat extracted netlist} -body {
    summary [::poprail::rating::devices [case rating_flat.sp]]
} -result {xcore.x1 {xcore.xvref_a xcore.xvref_b vstore vstore} xcore.x2 {vref xcore.xvref_a 0 0}}

test devices-vectors {each node vector once, ground left out} -body {
    ::poprail::rating::vectors [::poprail::rating::devices [case rating_flat.sp]]
} -result {v(xcore.xvref_a) v(xcore.xvref_b) v(vstore) v(vref)}

test devices-global {a global node keeps its name inside a subcircuit} -body {
    summary [::poprail::rating::devices ".global vdd\n.subckt blk a\nxm a vdd vdd vdd sg13_lv_pmos w=1u\n.ends\nx1 n blk\n"]
} -result {x1.xm {n vdd vdd vdd}}

test devices-three-nodes {a core device with three nodes fails} -body {
    ::poprail::rating::devices [case rating_nodes.sp]
} -returnCodes error -match glob -result {*has 3 nodes, not 4}

test devices-port-count {a call with too few nodes fails} -body {
    ::poprail::rating::devices [case rating_ports.sp]
} -returnCodes error -match glob -result {*gives 3 nodes to 'blk', which has 4}

test devices-unclosed {a subcircuit with no .ends fails} -body {
    ::poprail::rating::devices [case rating_unclosed.sp]
} -returnCodes error -match glob -result {*has no .ends}

test devices-none {a netlist with no core device fails} -body {
    ::poprail::rating::devices [case rating_none.sp]
} -returnCodes error -match glob -result {*holds no device*}

test devices-missing {a missing netlist file fails} -body {
    ::poprail::rating::devices [case rating_absent.sp]
} -returnCodes error -match glob -result {cannot read*}

test devices-twice {a subcircuit defined twice fails} -body {
    ::poprail::rating::devices "[case rating_flat.sp]\n[case rating_flat.sp]"
} -returnCodes error -match glob -result {*defined twice}

test devices-continuation {a continuation with no line before it fails} -body {
    ::poprail::rating::devices "+ w=1u\nxm a b c d sg13_lv_nmos\n"
} -returnCodes error -match glob -result {line 1 continues no line}

test devices-recursive {a subcircuit that calls itself fails} -body {
    ::poprail::rating::devices ".subckt loop a\nxm a a a a sg13_lv_nmos\nxagain a loop\n.ends\nx1 n loop\n"
} -returnCodes error -match glob -result {*a call of itself}

# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

# Drain, gate and source of device one peak apart at 2 us, where Vds is
# 1.4 - (-0.1) = 1.5 V. Device two has only its gate moving, to 0.9 V
# against a source at 0.2 V.
proc waveform {} {
    return [dict create \
        time      {0 1e-6 2e-6 3e-6} \
        v(d1)     {0 1.0  1.4  0.5} \
        v(g1)     {0 0.3  0.2  1.1} \
        v(s1)     {0 0.1 -0.1  0.6} \
        v(g2)     {0 0.9  0.4  0.2} \
        v(s2)     {0.2 0.2 0.2 0.2}]
}

set one [dict create path one model sg13_lv_nmos nodes {d1 g1 s1 0}]
set two [dict create path two model sg13_lv_pmos nodes {s2 g2 s2 s2}]

test stress-known {worst pair, value and time of a known device} -body {
    set record [lindex [::poprail::rating::stress [list $one] [waveform]] 0]
    list [dict get $record pair] [format %.4f [dict get $record value]] [dict get $record time]
} -result {ds 1.5000 2e-6}

test stress-gate {a gate-source worst, with the source away from ground} -body {
    set record [lindex [::poprail::rating::stress [list $two] [waveform]] 0]
    list [dict get $record pair] [format %.4f [dict get $record value]] [dict get $record time]
} -result {gs 0.7000 1e-6}

test stress-missing {a node with no vector fails} -body {
    set three [dict create path three model sg13_lv_nmos nodes {d9 g1 s1 0}]
    ::poprail::rating::stress [list $three] [waveform]
} -returnCodes error -match glob -result {no vector v(d9)*}

test stress-file {a garbled waveform file fails before any stress is taken} -body {
    ::poprail::rating::stress [list $one] [::poprail::wave::read [file join $cases wave_garbled.txt]]
} -returnCodes error -match glob -result {*is not a number}

# ------------------------------------------------------------------------------
# Worst device
# ------------------------------------------------------------------------------

test worst-first {the larger of two devices, larger first} -body {
    set records [::poprail::rating::stress [list $one $two] [waveform]]
    dict get [::poprail::rating::worst $records] path
} -result one

test worst-second {the larger of two devices, larger second} -body {
    set records [::poprail::rating::stress [list $two $one] [waveform]]
    dict get [::poprail::rating::worst $records] path
} -result one

test worst-empty {no record fails} -body {
    ::poprail::rating::worst {}
} -returnCodes error -result {no device to rate}

test worst-garbled {a record without a number fails} -body {
    ::poprail::rating::worst [list [dict create path bad pair ds value nan time 0]]
} -returnCodes error -match glob -result {*not a number}

test over-order {devices over the limit, largest first, in both orders} -body {
    set low  [dict create path low pair gs value 1.33 time 0]
    set high [dict create path high pair ds value 1.50 time 0]
    set safe [dict create path safe pair gd value 1.00 time 0]
    set first  [lmap record [::poprail::rating::over [list $low $high $safe]] {dict get $record path}]
    set second [lmap record [::poprail::rating::over [list $high $safe $low]] {dict get $record path}]
    list $first $second
} -result {{high low} {high low}}

# ------------------------------------------------------------------------------
# Loop cut
# ------------------------------------------------------------------------------

test cut-known {gates on node A move to the cut, the diode and other cells stay} -body {
    lassign [::poprail::netlist::cut [case loop_cut.sp] vref a] text gates capacitors
    set moved {}
    foreach line [split $text \n] {
        if {[regexp {^xm_(\S+)\s+\S+\s+(\S+)} $line -> name gate]} {
            lappend moved $name $gate
        }
    }
    list $gates $capacitors $moved
} -result {2 1 {p b a a b a_loop f a_loop o a}}

test cut-continuation {a continued device line comes back whole} -body {
    lassign [::poprail::netlist::cut [case loop_cut.sp] vref a] text
    regexp -line {^xm_a\s+a a vss vss sg13_hv_nmos w=1u l=4u$} $text
} -result 1

test cut-no-subckt {a netlist without the subcircuit fails} -body {
    ::poprail::netlist::cut [case loop_cut.sp] nokit a
} -returnCodes error -result {the netlist defines no subcircuit 'nokit'}

test cut-no-gate {a node that drives no gate fails} -body {
    ::poprail::netlist::cut [case loop_cut.sp] vref x
} -returnCodes error -match glob -result {no gate of subcircuit 'vref' sits on node 'x'}

# The extracted diode has drain and source swapped, and wiring capacitors
# join node A to ground and to B.
test cut-flat {gates and capacitors on the extracted net move, the swapped diode stays} -body {
    lassign [::poprail::netlist::cut [case loop_cut_flat.sp] core xvref_a] text gates capacitors
    set moved {}
    foreach line [split $text \n] {
        if {[regexp {^(x\d+|cw\d+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name first second third]} {
            lappend moved $name [expr {[string match c* $name] ? "$first $second" : $second}]
        }
    }
    list $gates $capacitors $moved
} -result {2 3 {x0 xvref_a x1 xvref_b x2 xvref_a_loop x3 xvref_a_loop x4 vss x5 vss cw0 {vss xvref_a_loop} cw1 {xvref_a_loop xvref_b} cw2 {vref xvref_b}}}

test cut-flat-garbled {a capacitor line without its nodes fails} -body {
    ::poprail::netlist::cut ".subckt core a b\nx1 b a b b sg13_lv_nmos w=1u l=1u\ncw1 a\n.ends" core a
} -returnCodes error -match glob -result {line 3: capacitor 'cw1' needs two nodes and a value}

test locate-schematic {a net of the schematic lies inside its own subcircuit} -body {
    ::poprail::netlist::locate [::poprail::netlist::parse \
        ".subckt core v g\nxvref v g vref\n.ends\n.subckt vref v g\nxm_a a a g g sg13_hv_nmos\n.ends"] core xvref a
} -result {vref a xvref.a}

test locate-flat {a net of the flat extracted cell carries the instance's name} -body {
    ::poprail::netlist::locate [::poprail::netlist::parse [case loop_cut_flat.sp]] core xvref a
} -result {core xvref_a xvref_a}

test locate-missing {a cell with neither the instance nor its net fails} -body {
    ::poprail::netlist::locate [::poprail::netlist::parse [case loop_cut_flat.sp]] core xcomp o1
} -returnCodes error -result {subcircuit 'core' holds neither an instance 'xcomp' nor a net 'xcomp_o1'}

test locate-undefined {an instance of a subcircuit that is not defined fails} -body {
    ::poprail::netlist::locate [::poprail::netlist::parse ".subckt core v g\nxvref v g vref\n.ends"] core xvref a
} -returnCodes error -result {instance 'xvref' of 'core' calls 'vref', which the netlist does not define}

cleanupTests
