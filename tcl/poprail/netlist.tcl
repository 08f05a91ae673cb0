# ==============================================================================
# netlist.tcl  SPICE netlist reading and device flattening
# ==============================================================================

namespace eval ::poprail::netlist {
    # Nodes that keep their name at every level
    variable grounds {0 gnd}
}

# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

# Logical lines of a netlist without a title line: continuations joined,
# comments and control blocks dropped, lower case as ngspice reads it. Each
# line is returned with the number of the physical line where it starts.
proc ::poprail::netlist::lines {text} {
    set result {}
    set current {}
    set start 0
    set number 0
    set control 0
    foreach raw [split [string map {\r {}} $text] \n] {
        incr number
        set line [string tolower [string trim $raw]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(;|\s\$\s).*$} $line {} line
        set line [string trim $line]
        if {$control} {
            if {[regexp {^\.endc\M} $line]} {
                set control 0
            }
            continue
        }
        if {[regexp {^\.control\M} $line]} {
            set control 1
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$current eq {}} {
                error "line $number continues no line"
            }
            append current " " [string trim [string range $line 1 end]]
            continue
        }
        if {$current ne {}} {
            lappend result [list $start $current]
        }
        set current $line
        set start $number
    }
    if {$current ne {}} {
        lappend result [list $start $current]
    }
    if {$control} {
        error "a .control block has no .endc"
    }
    return $result
}

# Words of an element line with "name = value" closed up to "name=value".
proc ::poprail::netlist::words {line} {
    regsub -all {\s*=\s*} $line {=} line
    return [regexp -all -inline {\S+} $line]
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

# Instance record of an element line: name, nodes and model, or empty for an
# element that is neither a subcircuit call nor a MOSFET.
proc ::poprail::netlist::element {number line} {
    set words [words $line]
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set positional {}
            foreach word [lrange $words 1 end] {
                if {$word eq "params:"} {
                    break
                }
                if {[string first = $word] < 0} {
                    lappend positional $word
                }
            }
            if {[llength $positional] < 2} {
                error "line $number: subcircuit call '$name' has no nodes"
            }
            return [dict create name $name nodes [lrange $positional 0 end-1] \
                model [lindex $positional end] line $number]
        }
        m {
            if {[llength $words] < 6} {
                error "line $number: MOSFET '$name' needs four nodes and a model"
            }
            return [dict create name $name nodes [lrange $words 1 4] \
                model [lindex $words 5] line $number]
        }
        default {
            return {}
        }
    }
}

# Reads a netlist into a dict: subckts (name to a dict of ports and
# instances), top (the instances outside any subcircuit) and globals.
proc ::poprail::netlist::parse {text} {
    set subckts [dict create]
    set top {}
    set globals {}
    set inside {}
    foreach entry [lines $text] {
        lassign $entry number line
        set words [words $line]
        set keyword [lindex $words 0]
        switch -glob -- $keyword {
            .subckt {
                if {$inside ne {}} {
                    error "line $number: .subckt inside subcircuit '$inside'"
                }
                set inside [lindex $words 1]
                if {$inside eq {}} {
                    error "line $number: .subckt without a name"
                }
                if {[dict exists $subckts $inside]} {
                    error "line $number: subcircuit '$inside' is defined twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set subckts $inside [dict create ports $ports instances {} line $number]
            }
            .ends {
                if {$inside eq {}} {
                    error "line $number: .ends outside a subcircuit"
                }
                set inside {}
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .end {
                break
            }
            .* {
            }
            default {
                set record [element $number $line]
                if {$record eq {}} {
                    continue
                }
                if {$inside eq {}} {
                    lappend top $record
                } else {
                    dict with subckts $inside {
                        lappend instances $record
                    }
                }
            }
        }
    }
    if {$inside ne {}} {
        error "subcircuit '$inside' has no .ends"
    }
    return [dict create subckts $subckts top $top globals $globals]
}

# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

# Devices of the given models, flattened from the top level. Each is a dict of
# path (ngspice's instance path, as xdut.xcore.xvref.xm_p2), model and nodes
# (drain, gate, source, bulk as ngspice names them, as xdut.xcore.xvref.a).
# A call of a subcircuit that the netlist does not define is a leaf.
proc ::poprail::netlist::devices {parsed models} {
    variable grounds
    set models [string tolower $models]
    set keep [concat $grounds [dict get $parsed globals]]
    set found {}
    flatten $parsed $models $keep [dict get $parsed top] {} {} 0 found
    return $found
}

proc ::poprail::netlist::flatten {parsed models keep instances prefix map depth foundName} {
    upvar 1 $foundName found
    if {$depth > 50} {
        error "subcircuits nest more than 50 deep at '$prefix', a call of itself"
    }
    set subckts [dict get $parsed subckts]
    foreach record $instances {
        set name  [dict get $record name]
        set model [dict get $record model]
        set nodes {}
        foreach node [dict get $record nodes] {
            lappend nodes [outer $node $keep $prefix $map]
        }
        if {$model in $models} {
            if {[llength $nodes] != 4} {
                error "line [dict get $record line]: device '$name' of $model has [llength $nodes] nodes, not 4"
            }
            lappend found [dict create path $prefix$name model $model nodes $nodes]
            continue
        }
        if {![dict exists $subckts $model]} {
            continue
        }
        set definition [dict get $subckts $model]
        set ports [dict get $definition ports]
        if {[llength $ports] != [llength $nodes]} {
            error "line [dict get $record line]: '$name' gives [llength $nodes] nodes to '$model', which has [llength $ports]"
        }
        set inner [dict create]
        foreach port $ports node $nodes {
            dict set inner $port $node
        }
        flatten $parsed $models $keep [dict get $definition instances] \
            $prefix$name. $inner [expr {$depth + 1}] found
    }
}

# The ngspice name of a node seen from inside the instance at 'prefix'.
proc ::poprail::netlist::outer {node keep prefix map} {
    if {$node in $keep} {
        return $node
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $prefix$node
}

# ------------------------------------------------------------------------------
# Loop cut
# ------------------------------------------------------------------------------

# Where net 'node' of instance 'instance' inside cell 'cell' lives: the
# subcircuit that holds it, its name there and its path from the cell. The
# schematic keeps the instance's own subcircuit (vref, a, xvref.a), while a
# flat extracted cell names it after the instance (core, xvref_a, xvref_a).
proc ::poprail::netlist::locate {parsed cell instance node} {
    set cell     [string tolower $cell]
    set instance [string tolower $instance]
    set node     [string tolower $node]
    set subckts  [dict get $parsed subckts]
    if {![dict exists $subckts $cell]} {
        error "the netlist defines no subcircuit '$cell'"
    }
    set flat ${instance}_$node
    foreach record [dict get $subckts $cell instances] {
        if {[dict get $record name] eq $instance} {
            set model [dict get $record model]
            if {![dict exists $subckts $model]} {
                error "instance '$instance' of '$cell' calls '$model', which the netlist does not define"
            }
            return [list $model $node $instance.$node]
        }
        if {$flat in [dict get $record nodes]} {
            return [list $cell $flat $flat]
        }
    }
    error "subcircuit '$cell' holds neither an instance '$instance' nor a net '$flat'"
}

# The netlist with the gates on 'node' inside subcircuit 'subckt' moved to
# node_loop, so that a testbench can drive the cut gates through its own
# injection. A device with its drain or source on 'node' (a diode, either
# way round as extraction writes it) stays. Every capacitor on 'node' moves
# with the gates, because a wiring capacitance from 'node' to another net of
# the loop would close a path around the cut. Returns the logical lines of
# the whole netlist, the number of gates moved and the number of capacitors
# moved.
proc ::poprail::netlist::cut {text subckt node} {
    set subckt [string tolower $subckt]
    set node   [string tolower $node]
    set result {}
    set inside 0
    set found 0
    set gates 0
    set capacitors 0
    foreach entry [lines $text] {
        lassign $entry number line
        set words [words $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set found 1
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $keyword 0] eq "c"} {
            if {[llength $words] < 4} {
                error "line $number: capacitor '$keyword' needs two nodes and a value"
            }
            set index [lsearch -exact [lrange $words 1 2] $node]
            if {$index >= 0} {
                set line [join [lreplace $words $index+1 $index+1 ${node}_loop]]
                incr capacitors
            }
        } elseif {$inside && [regexp {^[xm]} $keyword]} {
            set record [element $number $line]
            set nodes [dict get $record nodes]
            set model [dict get $record model]
            if {[regexp {^sg13_(lv|hv)_[np]mos$} $model] && [llength $nodes] == 4
                    && [lindex $nodes 1] eq $node && [lindex $nodes 0] ne $node && [lindex $nodes 2] ne $node} {
                set line [join [lreplace $words 2 2 ${node}_loop]]
                incr gates
            } elseif {[regexp {^cap_} $model] && [llength $nodes] == 2} {
                set index [lsearch -exact $nodes $node]
                if {$index >= 0} {
                    set line [join [lreplace $words $index+1 $index+1 ${node}_loop]]
                    incr capacitors
                }
            }
        }
        lappend result $line
    }
    if {!$found} {
        error "the netlist defines no subcircuit '$subckt'"
    }
    if {$gates == 0} {
        error "no gate of subcircuit '$subckt' sits on node '$node'"
    }
    return [list [join $result \n] $gates $capacitors]
}
