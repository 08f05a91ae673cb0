# ==============================================================================
# wave.tcl  waveform reading and measurements
# ==============================================================================

namespace eval ::poprail::wave {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from vector name to its list of values.
proc ::poprail::wave::read {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    set names [string tolower [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ni {time stime frequency v-sweep i-sweep temp-sweep}} {
        error "waveform file $path has no header of vector names"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns} {
            error "waveform file $path, line $number: [llength $line] fields, not $columns"
        }
        foreach name $names field $line {
            if {![string is double -strict $field]} {
                error "waveform file $path, line $number: '$field' is not a number"
            }
            dict lappend data $name $field
        }
    }
    if {$number < 3} {
        error "waveform file $path holds no samples"
    }
    return $data
}

# The samples of a waveform up to and including time 'end'.
proc ::poprail::wave::cut {data end} {
    set times [column $data time]
    set last -1
    foreach time $times {
        if {$time > $end} {
            break
        }
        incr last
    }
    if {$last < 1} {
        error "fewer than two samples up to $end"
    }
    set result [dict create]
    dict for {name values} $data {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
}

proc ::poprail::wave::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "no vector $name among [dict keys $data]"
    }
    return [dict get $data $key]
}

# ------------------------------------------------------------------------------
# Point measurements
# ------------------------------------------------------------------------------

# First time after 'from' at which values cross level in the given direction
# (rise, fall or either), interpolated. Empty when there is none.
proc ::poprail::wave::crossing {times values level edge {from -1e30}} {
    if {$edge ni {rise fall either}} {
        error "edge is rise, fall or either, not '$edge'"
    }
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $from} {
            set rising  [expr {$previousValue < $level && $value >= $level}]
            set falling [expr {$previousValue > $level && $value <= $level}]
            if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
                set share [expr {($level - $previousValue) / double($value - $previousValue)}]
                set found [expr {$previousTime + $share * ($time - $previousTime)}]
                if {$found >= $from} {
                    return $found
                }
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return {}
}

proc ::poprail::wave::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set previousTime {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previousTime eq {} || $time == $previousTime} {
                return $value
            }
            set share [expr {($at - $previousTime) / double($time - $previousTime)}]
            return [expr {$previousValue + $share * ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $value
}

# Element-wise quotient, with the denominator floored at 'floor' so that a rail
# at 0 V gives a defined share.
proc ::poprail::wave::ratio {numerators denominators {floor 1e-3}} {
    if {[llength $numerators] != [llength $denominators]} {
        error "ratio of vectors of different lengths"
    }
    set result {}
    foreach top $numerators bottom $denominators {
        lappend result [expr {$top / max($bottom, $floor)}]
    }
    return $result
}

# Supply voltage at the first rising edge of an output that swings to the
# supply, taken where the output crosses half the supply.
proc ::poprail::wave::threshold {times supply output {from -1e30}} {
    set share [ratio $output $supply]
    set edge [crossing $times $share 0.5 rise $from]
    if {$edge eq {}} {
        return {}
    }
    return [value_at $times $supply $edge]
}

# Time at which 'values' is first at or above 'level' at or after 'from':
# 'from' itself where it is already there, else its next rising crossing.
proc ::poprail::wave::rise_after {times values level from} {
    if {[llength $times] < 2 || $from < [lindex $times 0] || $from > [lindex $times end]} {
        error "time $from lies outside the waveform"
    }
    if {[value_at $times $values $from] >= $level} {
        return $from
    }
    return [crossing $times $values $level rise $from]
}

# Number of crossings of level, either way, at or after 'from' (crossing times
# interpolated between samples).
proc ::poprail::wave::edges {times values level {from -1e30}} {
    set count 0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne {} && ($previousValue >= $level) != ($value >= $level)} {
            set share [expr {($level - $previousValue) / double($value - $previousValue)}]
            if {$previousTime + $share * ($time - $previousTime) >= $from} {
                incr count
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $count
}

# ------------------------------------------------------------------------------
# Window measurements
# ------------------------------------------------------------------------------

proc ::poprail::wave::window {times values from to} {
    if {[llength $times] == 0 || $from < [lindex $times 0] || $to > [lindex $times end] * (1 + 1e-9)} {
        error "window from $from to $to lies partly outside the waveform"
    }
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two samples between $from and $to"
    }
    return $inside
}

proc ::poprail::wave::peak_to_peak {times values from to} {
    set inside [window $times $values $from $to]
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

proc ::poprail::wave::minimum {times values from to} {
    return [tcl::mathfunc::min {*}[window $times $values $from $to]]
}

# Time-weighted mean between two times, by the trapezoid rule.
proc ::poprail::wave::mean {times values from to} {
    if {$to <= $from} {
        error "mean over an empty window from $from to $to"
    }
    set area 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne {}} {
            set start [expr {max($previousTime, $from)}]
            set stop  [expr {min($time, $to)}]
            if {$stop > $start} {
                set atStart [value_at [list $previousTime $time] [list $previousValue $value] $start]
                set atStop  [value_at [list $previousTime $time] [list $previousValue $value] $stop]
                set area [expr {$area + 0.5 * ($atStart + $atStop) * ($stop - $start)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window from $from to $to lies partly outside the waveform"
    }
    return [expr {$area / ($to - $from)}]
}

# Time after 'from' at which values enter the band of tolerance (a share of
# final) around final for good, interpolated. Empty when the last sample is
# still outside.
proc ::poprail::wave::settle {times values final tolerance from} {
    set band [expr {abs($final) * $tolerance}]
    set entry {}
    set previousTime {}
    foreach time $times value $values {
        set outside [expr {abs($value - $final) > $band}]
        if {$time >= $from && $outside} {
            set entry {}
        } elseif {$time >= $from && $entry eq {} && $previousTime ne {} && $previousOutside} {
            set edge [expr {$previousValue > $final ? $final + $band : $final - $band}]
            set share [expr {($edge - $previousValue) / double($value - $previousValue)}]
            set entry [expr {max($from, $previousTime + $share * ($time - $previousTime))}]
        } elseif {$time >= $from && $entry eq {}} {
            set entry [expr {max($from, $time)}]
        }
        set previousTime $time
        set previousValue $value
        set previousOutside $outside
    }
    if {$entry eq {}} {
        return {}
    }
    return [expr {$entry - $from}]
}

# Largest value of 'values' over the samples where 'gate' lies in [low, high].
proc ::poprail::wave::gated_max {values gate low high} {
    set found {}
    foreach value $values level $gate {
        if {$level >= $low && $level <= $high && ($found eq {} || $value > $found)} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "no sample has its gate between $low and $high"
    }
    return $found
}

# The worst of several figures: the largest for sense max, the smallest for min.
proc ::poprail::wave::worst {values sense} {
    if {[llength $values] == 0} {
        error "no figure to choose the worst from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a figure"
        }
    }
    switch -- $sense {
        max     { return [tcl::mathfunc::max {*}$values] }
        min     { return [tcl::mathfunc::min {*}$values] }
        default { error "sense is max or min, not '$sense'" }
    }
}
