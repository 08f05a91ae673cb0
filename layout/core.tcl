# ==============================================================================
# core.tcl  Magic script drawing the detector core cell
# ==============================================================================
# Run in batch: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# Devices come from the kit's generators with the sizes in circuits/*.sp. The
# comparator and the reference form the lower row and the ladder the upper
# row. Pins rise on Metal2 to Metal3 tracks above their row, bodies and lower
# resistor ends drop to tracks below it, and a net that needs more than one
# channel crosses a row on Metal4 in a gap between devices.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
if {[info exists env(LAYOUT_OUT)]} {set out [file normalize $env(LAYOUT_OUT)]}
file mkdir [file join $out mag]
cd [file join $out mag]
foreach stale [glob -nocomplain *.mag] {file delete $stale}
# A script error leaves no GDS behind, so make stops at finish.py
file delete [file join $out core_magic.gds]

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
proc read_subckts {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        regsub {;.*$} $line {} line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set name [lindex $words 1]; set ports [lrange $words 2 end]; set elements {}}
            .ends   {dict set found $name [dict create ports $ports elements $elements]; unset name}
            x* {
                if {![info exists name]} continue
                set nodes {}; set params {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} {dict set params [string tolower $key] $value} else {lappend nodes $word}
                }
                lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            }
        }
    }
    return $found
}

proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return $number}
    error "size $value is not in microns"
}

set subckts {}
foreach block {core vref ladder comp} {
    set subckts [dict merge $subckts [read_subckts [file join $root circuits $block.sp]]]
}

# ------------------------------------------------------------------------------
# Flat device list with core net names
# ------------------------------------------------------------------------------
set devices {}
foreach instance [dict get $subckts core elements] {
    lassign $instance instname nodes model
    if {![dict exists $subckts $model]} continue
    set map {}
    foreach port [dict get $subckts $model ports] node $nodes {dict set map $port $node}
    foreach element [dict get $subckts $model elements] {
        lassign $element name pins kind params
        set nets {}
        foreach pin $pins {
            lappend nets [expr {[dict exists $map $pin] ? [dict get $map $pin] : "$instname.$pin"}]
        }
        dict set devices "$instname.$name" [list $kind $nets $params]
    }
}

# ------------------------------------------------------------------------------
# Matching groups
# ------------------------------------------------------------------------------
# Each pair is split into halves and placed A B A B, so a linear gradient moves
# both devices alike. A device narrower than 2 um stays whole (A B A or A B)
# because narrower fingers shift its threshold. Halves of 0.5 um for xm_a and
# xm_fs moved VREF by 2.5 mV.
set comp_pairs {
    {xcomp.xm_nd  xcomp.xm_tail}
    {xcomp.xm_cs1 xcomp.xm_cs2}
    {xcomp.xm_ld1 xcomp.xm_ld2}
}
set comp_stage2  {xcomp.xm_p2 xcomp.xm_p2c xcomp.xm_n2c xcomp.xm_n2}
set comp_bias    {{xcomp.xm_bd xcomp.xm_bm}}
set comp_cascode {xcomp.xm_bc}
set vref_pairs {
    {xvref.xm_p1 xvref.xm_p2}
    {xvref.xm_a  xvref.xm_fs}
    {xvref.xm_ib xvref.xm_il}
}

# The input pair is a common-centroid quad, D A B B A D, so gradients in both
# halves cancel and the outer halves see the same neighbours as the inner ones.
set quad {xcomp.xm_in1 xcomp.xm_in2}

proc halves {name} {
    global devices
    lassign [dict get $devices $name] kind nets params
    set half [expr {[microns [dict get $params w]] / 2.0}]
    dict set params w ${half}u
    return [list [list $name.a $kind $nets $params] [list $name.b $kind $nets $params]]
}

proc dummy_of {name} {
    global devices
    lassign [dict get $devices $name] kind nets params
    return [list $name.dummy $kind {VSS VSS VSS VSS} $params]
}

# ------------------------------------------------------------------------------
# Ladder units in one common-centroid row
# ------------------------------------------------------------------------------
set unit_length 50.6
set segments {}
dict for {name device} $devices {
    lassign $device kind nets params
    if {$kind ne "rhigh"} continue
    set units [expr {[microns [dict get $params l]] / $unit_length}]
    if {abs($units - round($units)) > 1e-6} {error "$name is not a whole number of units"}
    dict set segments $name [expr {round($units)}]
}
set total [tcl::mathop::+ {*}[dict values $segments]]
set half_row [expr {($total - 1) / 2}]

# Offsets from the row's centre: a one-unit segment takes the centre, odd
# segments take mirrored triples that sum to zero, the rest take mirrored pairs
# dealt out in turn so every segment spreads over the whole row.
set free {}
for {set k 1} {$k <= $half_row} {incr k} {lappend free $k [expr {-$k}]}
set offsets {}
set odd {}
dict for {name count} $segments {
    if {$count == 1} {dict set offsets $name 0} elseif {$count % 2} {lappend odd $name}
}
if {[llength $odd] % 2} {error "odd segments do not pair up: $odd"}
set base 1
foreach {first second} $odd {
    dict set offsets $first  [list $base [expr {$base + 1}] [expr {-(2 * $base + 1)}]]
    dict set offsets $second [list [expr {-$base}] [expr {-($base + 1)}] [expr {2 * $base + 1}]]
    foreach taken [concat [dict get $offsets $first] [dict get $offsets $second]] {
        set free [lsearch -all -inline -not -exact $free $taken]
    }
    incr base 3
}
set pairs [lsort -integer -unique [lmap k $free {expr {abs($k)}}]]
set wanted {}
dict for {name count} $segments {
    if {$count > 1} {dict set wanted $name [expr {($count % 2 ? $count - 3 : $count) / 2}]}
}
set given {}
foreach k $pairs {
    set best ""; set most -1.0
    dict for {name count} $wanted {
        set used [expr {[dict exists $given $name] ? [llength [dict get $given $name]] : 0}]
        set share [expr {($count - $used) / double($count)}]
        if {$share > $most} {set most $share; set best $name}
    }
    dict lappend given $best $k
    dict lappend offsets $best $k [expr {-$k}]
}
set sequence {}
dict for {name places} $offsets {
    if {abs([tcl::mathop::+ {*}$places]) > 0 || [llength $places] != [dict get $segments $name]} {
        error "segment $name is not centred"
    }
    foreach place $places {lappend sequence [list $place $name]}
}
set sequence [lsort -integer -index 0 $sequence]
puts "LADDER centroid offsets all zero over $total units"

# ------------------------------------------------------------------------------
# Row order
# ------------------------------------------------------------------------------
set placed {}
proc place {entry} {global placed; lappend placed $entry}
proc place_device {name} {
    global devices
    lassign [dict get $devices $name] kind nets params
    place [list $name $kind $nets $params]
}
proc done {name} {global devices; dict unset devices $name}

# Comparator: the quad first, at the left end under VTAP
lassign $quad first second
set inner [halves $first]; set outer [halves $second]
place [dummy_of $first]
place [lindex $inner 0]; place [lindex $outer 0]; place [lindex $outer 1]; place [lindex $inner 1]
place [dummy_of $first]
done $first; done $second

proc place_pair {group} {
    global devices
    set parts {}
    foreach name $group {
        lassign [dict get $devices $name] kind nets params
        if {[microns [dict get $params w]] >= 2.0} {
            lappend parts [halves $name]
        } else {
            lappend parts [list [list $name $kind $nets $params]]
        }
        done $name
    }
    lassign $parts first second
    if {[llength $first] < [llength $second]} {lassign [list $second $first] first second}
    foreach entry [concat [lrange $first 0 0] [lrange $second 0 0] [lrange $first 1 end] [lrange $second 1 end]] {
        place $entry
    }
}

# Comparator in signal order, so its inner nets stay short
foreach group $comp_pairs {place_pair $group}
foreach name $comp_stage2 {place_device $name; done $name}
set bias [concat {*}$comp_bias $comp_cascode]
dict for {name device} $devices {if {[string match xcomp.* $name] && $name ni $bias} {place_device $name; done $name}}

# Bias mirror beside the reference, where no swing track passes over its pins
foreach group $comp_bias {place_pair $group}
foreach name $comp_cascode {place_device $name; done $name}

# Reference last in the lower row, so resized devices only move what follows
foreach group $vref_pairs {place_pair $group}
dict for {name device} $devices {if {[string match xvref.* $name]} {place_device $name; done $name}}

# ------------------------------------------------------------------------------
# Upper row: the ladder, its VTAP end over the quad
# ------------------------------------------------------------------------------
place [list row.upper row {} {}]

# Ladder resistors: two dummies each end, units chained left to right
set unit_params [list w 0.5u l ${unit_length}u]
place [list ladder.gap gap {} {}]
foreach k {1 2} {place [list xladder.dummy_l$k rhigh {VSS VSS VSS} $unit_params]}
set chains {}
foreach entry $sequence {dict lappend chains [lindex $entry 1] [llength $placed]; place {}}
dict for {name slots} $chains {
    lassign [dict get $devices $name] kind nets params
    lassign $nets first last substrate
    set count [llength $slots]
    # VTAP sits at the left-hand end of both of its segments, on the units'
    # lower ends, so it drops straight to the quad below
    if {$last eq "VTAP"} {set slots [lsort -integer -decreasing $slots]} else {set slots [lsort -integer $slots]}
    # Every other unit is turned over, so a link joins two tops or two bottoms
    # and needs no riser past the units; the segment's last end is on top.
    set parity [expr {$first eq "VTAP" ? 1 : $last eq "VTAP" ? ($count - 1) % 2 : $count % 2}]
    for {set i 0} {$i < $count} {incr i} {
        set left  [expr {$i == 0 ? $first : "$name.u$i"}]
        set right [expr {$i == $count - 1 ? $last : "$name.u[expr {$i + 1}]"}]
        set ends [expr {($i + $parity) % 2 ? [list $right $left] : [list $left $right]}]
        lset placed [lindex $slots $i] [list $name.u$i rhigh [list {*}$ends $substrate] $unit_params]
    }
    done $name
}
foreach k {1 2} {place [list xladder.dummy_r$k rhigh {VSS VSS VSS} $unit_params]}
place [list ladder.gap gap {} {}]

# The hysteresis switch next to the resistors, then the trim switches and the
# TRIM inputs, so that HYST and READY run no longer beside each other than needed
set near {xladder.xs_h xladder.xs_t4 xladder.xs_t3 xladder.xs_t2 xladder.xs_t1 xladder.xs_t0 xladder.xc_rn xladder.xc_rp}
foreach name $near {place_device $name; done $name}
foreach name [lreverse [dict keys $devices xladder.*]] {place_device $name; done $name}
if {[dict size $devices]} {error "devices left unplaced: [dict keys $devices]"}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
drc off
snap internal
units microns
load core
set pitch_gap    2.5
set unit_pitch   1.4
set x            0.0
set instances    {}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc pad {layer x y {w 0.21} {h 0.31}} {rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]}
proc via1_pad {x y m1w m1h} {
    pad metal1 $x $y $m1w $m1h
    pad metal2 $x $y 0.2 0.31
    pad via1 $x $y 0.21 0.21
}

proc generate {inst kind params} {
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    switch -glob -- $kind {
        sg13_*  {magic::gencell sg13g2::$kind $inst w $w l $l nf 1 m 1 guard 1 topc 1 botc 1 \
                     viasrc 0 viadrn 0 viagate 0 doports 1}
        rhigh   {magic::gencell sg13g2::rhigh $inst w $w l $l m 1 nx 1 bar 0 guard 0 doports 1}
        cap_cmim {magic::gencell sg13g2::cap_cmim $inst w $w l $l doports 1}
    }
    select cell $inst
    return [box values]
}

# An NMOS whose body is not VSS sits in its own deep n-well, with the ring
# around it tied to the body as well.
set isolated {}
set gaps {}
set index 0
set row 0
set base 0.0
# The upper row is drawn high and moved down once the channel between the
# rows is packed, because the channel's height is known only then.
set drawn_base 400.0
foreach entry $placed {
    lassign $entry name kind nets params
    if {$kind eq "row"} {incr row; set base $drawn_base; set x 0.0; continue}
    if {$kind eq "gap"} {lappend gaps [list $row [expr {$x + 2.0}]]; set x [expr {$x + 4.0}]; continue}
    set inst d[incr index]
    set margin [expr {$kind eq "cap_cmim" ? 3.0 : 0.0}]
    set y0 $base
    if {[string match *_nmos $kind] && [lindex $nets 3] ne "VSS"} {
        if {$row > 0} {error "$name: an isolated device in the upper row"}
        set margin 3.0
        set y0 3.0
    }
    if {$kind eq "cap_cmim" && $row > 0} {error "$name: a capacitor in the upper row"}
    box values [expr {$x + $margin}] $y0 [expr {$x + $margin}] $y0
    if {[catch {generate $inst $kind $params} bbox]} {error "$name: $bbox"}
    lappend instances [list $inst $name $kind $nets $bbox $row]
    if {$y0 > $base} {
        lassign $bbox left bottom right top
        box values [expr {$left - 2.0}] [expr {$bottom - 2.0}] [expr {$right + 2.0}] [expr {$top + 2.0}]
        sg13g2::deep_nwell_draw
        # The kit's ring overlaps the buried layer by less than nmosi.d asks
        # once Magic shrinks it, so the ring is widened inwards.
        set x1 [expr {$left - 2.0}]; set y1 [expr {$bottom - 2.0}]; set x2 [expr {$right + 2.0}]; set y2 [expr {$top + 2.0}]
        rect nwell $x1 $y1 [expr {$x1 + 0.95}] $y2
        rect nwell [expr {$x2 - 0.95}] $y1 $x2 $y2
        rect nwell $x1 $y1 $x2 [expr {$y1 + 0.95}]
        rect nwell $x1 [expr {$y2 - 0.95}] $x2 $y2
        lappend isolated [list [lindex $nets 3] [expr {($left + $right) / 2}] [expr {$bottom - 2.03}]]
    }
    if {$kind eq "rhigh"} {
        set x [expr {$x + $unit_pitch}]
    } else {
        set x [expr {[lindex $bbox 2] + $margin + $pitch_gap}]
        lappend gaps [list $row [expr {$x - $pitch_gap / 2}]]
    }
}

# ------------------------------------------------------------------------------
# Pin places from the generated cells' port labels
# ------------------------------------------------------------------------------
writeall force
# A .mag file counts in lambda (0.01 um) unless it says 'magscale 1 2'
proc mag_read {cell} {
    set handle [open $cell.mag]; set text [read $handle]; close $handle
    return [list $text [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]]
}
proc mag_rects {cell pattern} {
    lassign [mag_read $cell] text unit
    set rects {}; set keep 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {set keep [string match $pattern $layer]; continue}
        if {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $rects
}
proc mag_labels {cell} {
    lassign [mag_read $cell] text unit
    set labels {}
    foreach {- x y name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)$} $text] {
        dict set labels $name [list [expr {$x * $unit}] [expr {$y * $unit}]]
    }
    return $labels
}
lassign [mag_read core] text unit
set offsets {}
foreach line [split $text \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $line -> cell inst]} continue
    if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> tx ty]} {
        dict set offsets $inst [list $cell [expr {$tx * $unit}] [expr {$ty * $unit}]]
    }
}

# pins: net x y side (up or down) kind row. Metal1 waits in 'later' until
# the upper row has moved to its place.
set pins {}
set later {}
set stacks {}
foreach instance $instances {
    lassign $instance inst name kind nets bbox row
    lassign [dict get $offsets $inst] cell dx dy
    set labels [mag_labels $cell]
    set at {}
    dict for {label place} $labels {dict set at $label [list [expr {[lindex $place 0] + $dx}] [expr {[lindex $place 1] + $dy}]]}
    switch -glob -- $kind {
        sg13_* {
            lassign $nets drain gate source body
            # A strip narrower than a Via1 pad holds too little Metal1 for
            # M1.d, so a bar beside the gate contacts, inside the ring, adds it.
            set gate_half 0.29
            foreach contact [mag_rects $cell polycont] {
                set gate_half [expr {max($gate_half, ([lindex $contact 2] - [lindex $contact 0]) / 2 + 0.05)}]
            }
            set ring_x 1e9; set ring_y 1e9
            foreach tie [mag_rects $cell *subdiffcont] {
                lassign $tie x1 y1 x2 y2
                if {$x1 > 0} {set ring_x [expr {min($ring_x, $x1)}]}
                if {$y1 > 0} {set ring_y [expr {min($ring_y, $y1)}]}
            }
            set strips [mag_rects $cell *diffc]
            foreach label {D G S} net [list $drain $gate $source] {
                lassign [dict get $labels $label] lx ly
                set role [expr {$label eq "G" ? "gate" : "diffusion"}]
                foreach strip $strips {
                    lassign $strip x1 y1 x2 y2
                    if {$lx < $x1 || $lx > $x2 || $ly < $y1 || $ly > $y2 || $y2 - $y1 >= 0.31} continue
                    set role narrow
                    set inner [expr {$gate_half + 0.18}]
                    set outer [expr {$ring_x - 0.18}]
                    if {$outer - $inner < 0.21} {error "$name: no room for a Metal1 bar"}
                    set side [expr {$lx < 0 ? -1 : 1}]
                    lappend later [list metal1 [expr {$dx + $side * $inner}] [expr {$dy - $ring_y + 0.18}] \
                                           [expr {$dx + $side * $outer}] [expr {$dy + $ring_y - 0.18}] $row]
                }
                lappend pins [list $net [expr {$lx + $dx}] [expr {$ly + $dy}] up $role $row]
            }
            lappend pins [list $body {*}[dict get $at B] down ring $row]
            # A short gate's contacts hold less Metal1 than M1.d asks, so each
            # is widened to 0.58 um, which still clears the diffusion strips.
            foreach contact [mag_rects $cell polycont] {
                lassign $contact x1 y1 x2 y2
                set cx [expr {($x1 + $x2) / 2 + $dx}]
                lappend later [list metal1 [expr {$cx - 0.29}] [expr {$y1 + $dy}] [expr {$cx + 0.29}] [expr {$y2 + $dy}] $row]
            }
        }
        rhigh {
            lassign $nets first second
            lappend pins [list $first {*}[dict get $at R1] up rhigh $row]
            lappend pins [list $second {*}[dict get $at R2] down rhigh $row]
        }
        cap_cmim {
            lassign $nets top bottom
            lappend stacks [list $top {*}[dict get $at C1] $bbox top]
            lappend stacks [list $bottom {*}[dict get $at C2] $bbox bottom]
        }
    }
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Channel 0 lies under the lower row, channel 1 between the rows and channel 2
# over the upper row. A pin of row r goes down into channel r or up into r + 1.
proc channel {row side} {return [expr {$row + ($side eq "up")}]}

foreach ring $isolated {
    lassign $ring net rx ry
    lappend pins [list $net $rx $ry down well 0]
}

# Capacitor plates reach Metal2 through a stack beside the plate
foreach stack $stacks {
    lassign $stack net cx cy bbox plate
    set cell_left [lindex $bbox 0]; set cell_right [lindex $bbox 2]
    if {$plate eq "top"} {
        set sx [expr {$cell_right + 1.8}]
        rect metal6 $cx [expr {$cy - 0.9}] [expr {$sx + 0.9}] [expr {$cy + 0.9}]
        pad metal5 $sx $cy 0.9 0.9
        pad via5 $sx $cy 0.62 0.62
    } else {
        set sx [expr {$cell_left - 1.2}]
        rect metal5 $sx [expr {$cy - 0.45}] [expr {$cell_left + 0.3}] [expr {$cy + 0.45}]
    }
    foreach layer {via4 via3 via2} {pad $layer $sx $cy 0.4 0.4}
    lappend pins [list $net $sx $cy up stack 0]
}

# A lower resistor end rises in the gap to its right when its net has upper
# pins in the same row and nothing from the other row below it
set counts {}
foreach pin $pins {
    lassign $pin net px py side kind row
    dict incr counts [channel $row $side],$net,$row
}
proc pins_in {ch net {except -1}} {
    global counts
    set total 0
    foreach row {0 1} {
        if {$row != $except && [dict exists $counts $ch,$net,$row]} {incr total [dict get $counts $ch,$net,$row]}
    }
    return $total
}
set routed {}
foreach pin $pins {
    lassign $pin net px py side kind row
    if {$kind eq "rhigh" && $side eq "down" && [pins_in [channel $row up] $net] > 0 && [pins_in $row $net $row] == 0} {
        set gx [expr {$px + $unit_pitch / 2}]
        lappend later [list metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$gx + 0.1}] [expr {$py + 0.15}] $row]
        set pin [list $net $gx $py up jog $row]
    }
    lappend routed $pin
}

set spans {}
foreach pin $routed {
    lassign $pin net px py side kind row
    dict lappend spans [channel $row $side],$net $px
}

# A net in several channels crosses each row between them on Metal4, in the
# free gap of that row nearest its pins in the channel below, so no track runs
# further than needed. VREF once crossed at the row's end and carried 0.4 pF
# of track. HYST crosses beside its one upper pin, so its upper track is a stub.
set stubbed {HYST}
set reach {}
dict for {key places} $spans {
    lassign [split $key ,] ch net
    dict lappend reach $net $ch
}
# A net with pins in channel 1 from both rows joins its upper row's pins on
# Metal4, because Metal2 risers from the lower row rise beneath them.
set from_rows {}
foreach pin $routed {
    lassign $pin net px py side kind row
    if {[channel $row $side] == 1} {dict set from_rows $net $row 1}
}
set inter [lmap net [dict keys $from_rows] {expr {[dict size [dict get $from_rows $net]] > 1 ? $net : [continue]}}]
set used {}
foreach pin $routed {
    lassign $pin net px py side kind row
    if {$row == 1 && $side eq "down" && $net in $inter} {lappend used $px}
}
set crossings {}
foreach net [lsort -command {apply {{a b} {
    global reach
    expr {[llength [dict get $reach $a]] - [llength [dict get $reach $b]]}
}}} [dict keys $reach]] {
    set chans [lsort -integer [dict get $reach $net]]
    for {set ch [lindex $chans 0]} {$ch < [lindex $chans end]} {incr ch} {
        set near [expr {$net in $stubbed ? $ch + 1 : $ch}]
        set places [expr {[dict exists $spans $near,$net] ? [dict get $spans $near,$net] : [concat {*}[lmap c $chans {dict get $spans $c,$net}]]}]
        set target [expr {[tcl::mathop::+ {*}$places] / [llength $places]}]
        set free {}
        foreach gap $gaps {
            lassign $gap row gx
            if {$row != $ch} continue
            if {[llength [lmap x $used {expr {abs($x - $gx) < 1.0 ? 1 : [continue]}}]]} continue
            lappend free [list $gx [expr {abs($gx - $target)}]]
        }
        if {![llength $free]} {error "no free gap for $net in row $ch"}
        set best [lindex [lsort -real -index 1 $free] 0 0]
        lappend used $best
        lappend crossings [list $net $ch $best]
        dict lappend spans $ch,$net $best
        dict lappend spans [expr {$ch + 1}],$net $best
    }
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Left-edge packing in each channel; VTAP takes the track nearest the lower row.
# A track above a row runs just above the tallest device under its own span,
# so the comparator's risers stay short.
set track_pitch 0.5
proc skyline {left right row} {
    global instances
    set top -1e9
    foreach instance $instances {
        lassign [lindex $instance 4] x1 - x2 y2
        if {[lindex $instance 5] == $row && $x2 > $left - 1.0 && $x1 < $right + 1.0} {set top [expr {max($top, $y2)}]}
    }
    if {$top < -1e8} {set top [lindex [rowspan $row] 1]}
    return [expr {ceil($top / 0.5) * 0.5 + 2.0}]
}
proc rowspan {row} {
    global instances
    set bottom 1e9; set top -1e9
    foreach instance $instances {
        if {[lindex $instance 5] != $row} continue
        set bottom [expr {min($bottom, [lindex $instance 4 1])}]
        set top [expr {max($top, [lindex $instance 4 3])}]
    }
    return [list $bottom $top]
}
proc overlaps {track left right} {
    lassign $track y x1 x2
    return [expr {$x1 < $right + 0.5 && $x2 > $left - 0.5}]
}
proc intervals {ch} {
    global spans
    set found {}
    foreach key [dict keys $spans $ch,*] {
        set places [dict get $spans $key]
        set left [expr {[tcl::mathfunc::min {*}$places] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$places] + 0.15, $left + 0.8)}]
        lappend found [list [string range $key [string length $ch,] end] $left $right]
    }
    return [lsort -real -index 1 $found]
}
# Places each interval at the first free level from start by step. A start
# of "skyline ROW" begins just above that row's devices under the interval.
proc pack {group start step takenName} {
    upvar $takenName taken
    set placed {}
    foreach interval $group {
        lassign $interval net left right
        set ty [expr {[llength $start] > 1 ? [lindex $start 0] : $start}]
        if {$ty eq "skyline"} {set ty [skyline $left $right [lindex $start 1]]}
        while {[llength [lsearch -all -inline -exact [lmap track $taken {
            expr {[overlaps $track $left $right] ? [lindex $track 0] : "-"}
        }] $ty]]} {
            set ty [expr {$ty + $step}]
        }
        lappend taken [list $ty $left $right]
        lappend placed [list $net $ty $left $right]
    }
    return $placed
}

# The comparator's full-swing nets and HYST take the lowest tracks over the
# lower row, so their risers end before those of the bias and first-stage nets
# beside them. A VSS track over the whole band shields the nets above it.
set swing {xcomp.o1 xcomp.p2 xcomp.o2 xcomp.n2 xcomp.x xcomp.readyb xcomp.g1 PGOOD HYST}
set tracks {}

# Channel 0, downwards from under the lower row
set taken {}
foreach entry [pack [intervals 0] -2.0 -$track_pitch taken] {
    lassign $entry net ty left right
    dict set tracks 0,$net [list $ty $left $right]
}

# Channel 1 from below: nets of the lower row, VTAP first, then the swing band,
# the shield, and the rest above the shield wherever they share its span
set below {}; set above {}
foreach interval [intervals 1] {
    set net [lindex $interval 0]
    if {[pins_in 1 $net 1] > 0 || [llength [lsearch -all -inline -exact [lmap crossing $crossings {
        expr {[lindex $crossing 0] eq $net && [lindex $crossing 1] == 0 ? 1 : "-"}
    }] 1]]} {
        lappend below $interval
    } else {
        lappend above $interval
    }
}
set vtap  [lsearch -all -inline -index 0 -exact $below VTAP]
set band  [lmap interval $below {expr {[lindex $interval 0] in $swing ? $interval : [continue]}}]
set quiet [lmap interval $below {expr {[lindex $interval 0] ni $swing && [lindex $interval 0] ne "VTAP" ? $interval : [continue]}}]
set taken {}
set lowest [concat $vtap $band]
foreach entry [pack $lowest {skyline 0} $track_pitch taken] {
    lassign $entry net ty left right
    dict set tracks 1,$net [list $ty $left $right]
}
set marks [lmap interval $band {dict get $tracks 1,[lindex $interval 0]}]
set sy  [expr {[tcl::mathfunc::max {*}[lmap track $marks {lindex $track 0}]] + $track_pitch}]
set sx1 [tcl::mathfunc::min {*}[lmap track $marks {lindex $track 1}]]
set sx2 [tcl::mathfunc::max {*}[lmap track $marks {lindex $track 2}]]
foreach track $taken {
    if {[lindex $track 0] == $sy && [overlaps $track $sx1 $sx2]} {error "shield at $sy um meets a track"}
}
set shield [list $sy $sx1 $sx2]
lappend taken $shield
# Node A of the reference goes first and keeps the levels beside it free, so
# the tracks of B and TC, which swing with VSTORE, couple nothing into it.
# Their 95 fF to A once doubled the reference's start-up at ss, 0 C.
set quiet [concat [lsearch -all -inline -index 0 -exact $quiet xvref.a] [lsearch -all -inline -index 0 -not -exact $quiet xvref.a]]
foreach interval $quiet {
    lassign $interval net left right
    set start [skyline $left $right 0]
    if {[overlaps $shield $left $right]} {set start [expr {max($start, $sy + $track_pitch)}]}
    lassign [lindex [pack [list $interval] $start $track_pitch taken] 0] net ty
    dict set tracks 1,$net [list $ty $left $right]
    if {$net eq "xvref.a"} {
        lappend taken [list [expr {$ty - $track_pitch}] $left $right] [list [expr {$ty + $track_pitch}] $left $right]
    }
}
set top_below [tcl::mathfunc::max {*}[lmap track $taken {lindex $track 0}]]

# Channel 1 from above: nets of the upper row alone, in levels under it
set levels {}
set depth {}
foreach entry [pack $above 0 1 levels] {
    lassign $entry net level left right
    dict set depth $net $level
}
set count [expr {[llength $levels] ? [tcl::mathfunc::max {*}[lmap level $levels {lindex $level 0}]] + 1 : 0}]

# The upper row moves down until its lowest channel level clears the tracks
# from below by a free track
lassign [rowspan 1] upper_bottom upper_top
set upper_floor [expr {$upper_bottom - $drawn_base}]
set base [expr {$top_below + 2 * $track_pitch + ($count > 0 ? $count - 1 : 0) * $track_pitch + 1.25 - $upper_floor}]
set base [expr {max($base, [lindex [rowspan 0] 1] + 4.0 - $upper_floor)}]
set base [expr {ceil($base / 0.5) * 0.5}]
set shift [expr {$drawn_base - $base}]
foreach instance $instances {
    if {[lindex $instance 5] != 1} continue
    select clear
    select cell [lindex $instance 0]
    move s $shift
}
set instances [lmap instance $instances {
    if {[lindex $instance 5] == 1} {
        lassign [lindex $instance 4] x1 y1 x2 y2
        lset instance 4 [list $x1 [expr {$y1 - $shift}] $x2 [expr {$y2 - $shift}]]
    }
    set instance
}]
set routed [lmap pin $routed {
    if {[lindex $pin 5] == 1} {lset pin 2 [expr {[lindex $pin 2] - $shift}]}
    set pin
}]
foreach shape $later {
    lassign $shape layer x1 y1 x2 y2 row
    if {$row == 1} {set y1 [expr {$y1 - $shift}]; set y2 [expr {$y2 - $shift}]}
    rect $layer $x1 $y1 $x2 $y2
}
if {[dict exists $depth VTAP]} {error "VTAP packed from the upper row"}
dict for {net level} $depth {
    set key [lsearch -inline -index 0 -exact $above $net]
    lassign $key - left right
    dict set tracks 1,$net [list [expr {$base + $upper_floor - 1.25 - $level * $track_pitch}] $left $right]
}

# Channel 2, upwards from over the upper row
set taken {}
foreach entry [pack [intervals 2] {skyline 1} $track_pitch taken] {
    lassign $entry net ty left right
    dict set tracks 2,$net [list $ty $left $right]
}

dict for {key track} $tracks {
    lassign $track ty left right
    rect metal3 $left [expr {$ty - 0.1}] $right [expr {$ty + 0.1}]
}
rect metal3 $sx1 [expr {$sy - 0.1}] $sx2 [expr {$sy + 0.1}]

# The shield joins every VSS riser that passes through it
set ties 0
foreach pin $routed {
    lassign $pin net px py side kind row
    if {$net ne "VSS" || $row != 0 || $side ne "up" || $px < $sx1 + 0.1 || $px > $sx2 - 0.1} continue
    if {$py < $sy - 0.2 && [lindex [dict get $tracks 1,VSS] 0] > $sy + 0.2} {
        pad via2 $px $sy 0.2 0.2
        incr ties
    }
}
if {$ties == 0} {error "the shield over the swing band meets no VSS riser"}

# ------------------------------------------------------------------------------
# Pins to tracks, crossings, labels
# ------------------------------------------------------------------------------
foreach pin $routed {
    lassign $pin net px py side kind row
    lassign [dict get $tracks [channel $row $side],$net] ty
    if {$row == 1 && $side eq "down" && $net in $inter} {
        if {$kind eq "ring"} {via1_pad $px [expr {$py - 0.025}] 0.31 0.21}
        set sy2 [expr {$py - 0.6}]
        rect metal2 [expr {$px - 0.1}] [expr {$py - 0.8}] [expr {$px + 0.1}] $py
        rect metal3 [expr {$px - 0.1}] [expr {$py - 0.9}] [expr {$px + 0.1}] [expr {$py - 0.1}]
        pad via2 $px $sy2 0.2 0.2
        pad via3 $px $sy2 0.2 0.2
        rect metal4 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$sy2 + 0.15}]
        pad via3 $px $ty 0.2 0.2
        continue
    }
    # Gate and body pads lie across their narrow contact rows, and the body
    # pad bulges out of the ring, to keep M1.b from the gate contacts.
    switch -- $kind {
        stack - jog - rhigh {}
        gate    {via1_pad $px $py 0.31 0.21}
        ring    {via1_pad $px [expr {$py - 0.025}] 0.31 0.21}
        narrow  {via1_pad $px $py 0.31 0.21}
        default {pad via1 $px $py}
    }
    rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + ($ty > $py ? 0.15 : -0.15)}]
    pad via2 $px $ty 0.2 0.2
}
foreach crossing $crossings {
    lassign $crossing net ch cx
    set bottom [lindex [dict get $tracks $ch,$net] 0]
    set top [lindex [dict get $tracks [expr {$ch + 1}],$net] 0]
    rect metal4 [expr {$cx - 0.1}] [expr {$bottom - 0.15}] [expr {$cx + 0.1}] [expr {$top + 0.15}]
    pad via3 $cx $top 0.2 0.2
    pad via3 $cx $bottom 0.2 0.2
}
foreach port [dict get $subckts core ports] {
    set key [lsearch -inline [lmap ch {1 2 0} {expr {[dict exists $tracks $ch,$port] ? "$ch,$port" : [continue]}}] *]
    if {$key eq ""} {error "port $port has no track"}
    lassign [dict get $tracks $key] ty left
    box values [expr {$left + 0.05}] [expr {$ty - 0.1}] [expr {$left + 0.15}] [expr {$ty + 0.1}]
    label $port c metal3
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "CORE bbox [box values] um, [llength $instances] devices, [dict size $tracks] tracks"
writeall force
gds write [file join $out core_magic.gds]
quit -noprompt
