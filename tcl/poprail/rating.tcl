# ==============================================================================
# rating.tcl  terminal-pair voltages of core devices
# ==============================================================================

namespace eval ::poprail::rating {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable limit  1.32     ;# V, core device rating

    # Terminal pairs by index into drain, gate, source, bulk
    variable pairs {
        gs {1 2}
        gd {1 0}
        ds {0 2}
        gb {1 3}
        bs {3 2}
        bd {3 0}
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Core devices of a netlist text and the node vectors that their pairs need.
proc ::poprail::rating::devices {text} {
    variable models
    set found [::poprail::netlist::devices [::poprail::netlist::parse $text] $models]
    if {[llength $found] == 0} {
        error "the netlist holds no device of [join $models {, }]"
    }
    return $found
}

proc ::poprail::rating::vectors {devices} {
    set names {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {![ground $node] && "v($node)" ni $names} {
                lappend names v($node)
            }
        }
    }
    return $names
}

proc ::poprail::rating::ground {node} {
    return [expr {$node in $::poprail::netlist::grounds}]
}

# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

# For each device, its largest terminal-pair voltage over the waveform: a list
# of dicts of path, pair (gs, gd, ds, gb, bs or bd), value in volts and time.
proc ::poprail::rating::stress {devices data} {
    variable pairs
    set times [::poprail::wave::column $data time]
    set count [llength $times]
    set result {}
    foreach device $devices {
        set columns {}
        foreach node [dict get $device nodes] {
            if {[ground $node]} {
                lappend columns [lrepeat $count 0.0]
            } else {
                lappend columns [::poprail::wave::column $data v($node)]
            }
        }
        set worst {}
        dict for {pair terminals} $pairs {
            lassign $terminals first second
            set index 0
            foreach a [lindex $columns $first] b [lindex $columns $second] {
                set value [expr {abs($a - $b)}]
                if {$worst eq {} || $value > [dict get $worst value]} {
                    set worst [dict create path [dict get $device path] pair $pair \
                        value $value time [lindex $times $index]]
                }
                incr index
            }
        }
        lappend result $worst
    }
    return $result
}

# The record with the largest value among stress records.
proc ::poprail::rating::worst {records} {
    if {[llength $records] == 0} {
        error "no device to rate"
    }
    set found {}
    foreach record $records {
        set value [dict get $record value]
        if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
            error "stress of '[dict get $record path]' is '$value', not a number"
        }
        if {$found eq {} || $value > [dict get $found value]} {
            set found $record
        }
    }
    return $found
}

# Records above a limit, largest first.
proc ::poprail::rating::over {records {threshold {}}} {
    variable limit
    if {$threshold eq {}} {
        set threshold $limit
    }
    set above {}
    foreach record $records {
        if {[dict get $record value] > $threshold} {
            lappend above $record
        }
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a value] < [dict get $b value] ? -1 : [dict get $a value] > [dict get $b value]}
    }}} $above]
}
