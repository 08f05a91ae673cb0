# ==============================================================================
# curves.tcl  generates the datasheet's typical curves
# ==============================================================================
# Usage (from the root, after make layout):
#   tclsh doc/curves.tcl [-runs FOLDER] [-out FOLDER] [-jobs N] [-only NAME,...] [-from BENCH_CORNER=FOLDER ...]
# -from takes the folder in which a bench has already run at a corner (the
# one holding its data files, such as model_tt=build/sim/model/spec/model/tt)
# in place of a new run. -out writes the PNGs and the record elsewhere than
# doc/, for trials.

lappend auto_path [file join [pwd] tcl]
package require poprail

set generator "doc/curves.tcl"
set runs      build/curves
set out       doc
set only      {}
set given     [dict create]
set parallel  2

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
# Each curve names its PNG, the runs it is made from (configuration, bench,
# corner, what is simulated) and its plot procedure.

set curves {
    rect_vstore {
        png  curve_rect_vstore.png
        runs {
            {doc/curves.toml curve_rect_vstore tt      schematic}
            {doc/curves.toml curve_rect_vstore ss_cold schematic}
            {doc/curves.toml curve_rect_vstore ff_hot  schematic}
        }
    }
    rect_power {
        png  curve_rect_power.png
        runs {
            {doc/curves.toml curve_rect_power tt      schematic}
            {doc/curves.toml curve_rect_power ss_cold schematic}
            {doc/curves.toml curve_rect_power ff_hot  schematic}
        }
    }
    trim {
        png  curve_trim.png
        runs {{doc/curves.toml curve_trim tt {extracted core}}}
    }
    hysteresis {
        png  curve_hysteresis.png
        runs {{doc/curves.toml curve_trim tt {extracted core}}}
    }
    ripple {
        png  curve_ripple.png
        runs {{signoff/pop_rail.toml ripple tt {extracted core, other blocks schematic}}}
    }
    model {
        png  curve_model_charge.png
        runs {{signoff/pop_rail.toml model tt model}}
    }
    layout {
        png  core_layout.png
        runs {}
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc usage {} {
    puts stderr "usage: tclsh doc/curves.tcl \[-runs FOLDER\] \[-out FOLDER\] \[-jobs N\] \[-only NAME,...\] \[-from BENCH_CORNER=FOLDER ...\]"
    exit 2
}

for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    set value  [lindex $argv [incr index]]
    if {$value eq {}} {
        usage
    }
    switch -- $option {
        -runs { set runs $value }
        -out  { set out $value }
        -jobs {
            if {$value ni {1 2}} {
                usage
            }
            set parallel $value
        }
        -only { set only [split $value ,] }
        -from {
            if {![regexp {^([a-z0-9_]+)=(.+)$} $value -> key folder]} {
                usage
            }
            dict set given $key $folder
        }
        default { usage }
    }
}
foreach name $only {
    if {![dict exists $curves $name]} {
        puts stderr "curves: no curve named '$name' (known: [dict keys $curves])"
        exit 2
    }
}
if {$only eq {}} {
    set only [dict keys $curves]
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {}} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

foreach tool [list gnuplot signoff [python]] {
    if {[auto_execok $tool] eq {}} {
        fail "$tool is not installed (make curves needs gnuplot, signoff and KLayout's Python)"
    }
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A run is one bench at one corner in its own folder under the runs folder.
# At most two run at a time, each on one thread as signoff sets it.

proc run_folder {bench corner} {
    return [file join $::runs ${bench}_$corner]
}

# The folder in which the bench itself ran, where its data files are.
proc bench_folder {bench corner} {
    if {[dict exists $::given ${bench}_$corner]} {
        return [dict get $::given ${bench}_$corner]
    }
    return [file join [run_folder $bench $corner] spec $bench $corner]
}

proc finished {channel key} {
    if {[gets $channel line] >= 0} {
        puts $::logs($key) $line
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $::logs($key)
    dict set ::results $key [expr {$status ? "failed: $message" : "ok"}]
    dict set ::results $key,seconds [expr {[clock seconds] - $::started($key)}]
    incr ::active -1
    set ::wake 1
}

proc start {config bench corner} {
    set folder [run_folder $bench $corner]
    file delete -force $folder
    file mkdir [file dirname $folder]
    set key $bench/$corner
    set ::logs($key) [open $folder.log w]
    set ::started($key) [clock seconds]
    set command [list signoff sim $config $bench --corner $corner --out $folder]
    puts "curves: running $command"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list finished $channel $key]
    incr ::active
}

set queue {}
foreach name $only {
    foreach run [dict get $curves $name runs] {
        lassign $run config bench corner
        if {![dict exists $given ${bench}_$corner] && [lsearch -exact $queue $run] < 0} {
            lappend queue $run
        }
    }
}

# The ripple run is the longest, so it is started first.
set queue [lsort -command {apply {{left right} {
    expr {([lindex $right 1] eq "ripple") - ([lindex $left 1] eq "ripple")}
}}} $queue]

# After a failed run no other is started, and the script stops once the
# running ones end.
proc failures {} {
    return [llength [lsearch -all -glob [dict values $::results] failed*]]
}

set results [dict create]
set active 0
while {([llength $queue] > 0 && [failures] == 0) || $active > 0} {
    while {$active < $parallel && [llength $queue] > 0 && [failures] == 0} {
        start {*}[lrange [lindex $queue 0] 0 2]
        set queue [lrange $queue 1 end]
    }
    vwait wake
}
dict for {key status} $results {
    if {![string match *,seconds $key] && $status ne "ok"} {
        fail "run $key $status (log [run_folder {*}[split $key /]].log)"
    }
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

# Reads a table that a deck wrote with wrdata, with exactly the given column
# names and number of rows. Returns a list of rows.
proc table {path names rows} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path: header '$header', not '$names'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path, line $number: [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path, line $number: '$field' is not a number"
            }
        }
        lappend result $fields
    }
    if {[llength $result] != $rows} {
        fail "$path: [llength $result] rows, not $rows"
    }
    return $result
}

# A waveform written with wrdata, with the named vectors in its columns.
proc waveform {path vectors} {
    if {[catch {::poprail::wave::read $path} data]} {
        fail $data
    }
    set columns {}
    foreach vector [concat time $vectors] {
        if {[catch {::poprail::wave::column $data $vector} values]} {
            fail "$path: $values"
        }
        lappend columns $values
    }
    return $columns
}

# Writes rows for gnuplot. Blocks are separated by blank lines.
proc plot_data {name blocks} {
    set path [file join $::runs plot $name.dat]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Plotting
# ------------------------------------------------------------------------------

# Queues a gnuplot script for one PNG of about 640 x 400 pixels. The
# caption line names the generator and the runs. The scripts are run only
# after every curve's data has been read.
proc plot {png title caption body} {
    lappend ::plots $png $title $caption $body
}

proc draw {png title caption body} {
    set png [file join $::out $png]
    set script [file join $::runs plot [file rootname [file tail $png]].gp]
    file mkdir [file dirname $script]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    puts $channel "set output '$png.part'"
    puts $channel "set title '$title'"
    puts $channel "set label 100 '$caption' at screen 0.01,0.02 font ',7' textcolor rgb '#555555'"
    puts $channel "set bmargin 4.5"
    puts $channel "set grid lc rgb '#dddddd'"
    puts $channel "set key box opaque Left reverse"
    puts $channel $body
    puts $channel "unset output"
    close $channel
    file delete $png.part
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete $png.part
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png.part] || [file size $png.part] == 0} {
        fail "gnuplot wrote no $png"
    }
    file rename -force $png.part $png
}

proc caption {name} {
    set corners [dict create]
    set sources {}
    foreach run [dict get $::curves $name runs] {
        lassign $run config bench corner what
        dict lappend corners $bench $corner
        if {$what ni $sources} {
            lappend sources $what
        }
    }
    set parts {}
    dict for {bench list} $corners {
        lappend parts "bench $bench at [join $list {, }]"
    }
    return "Generated by $::generator from [join $parts {; }] ([join $sources {; }])"
}

set colours {tt "#1f60c0" ss_cold "#00a0a0" ff_hot "#d04010"}

# ------------------------------------------------------------------------------
# Delivered current against VSTORE
# ------------------------------------------------------------------------------

proc curve_rect_vstore {} {
    set blocks {}
    set lines {}
    set index 0
    foreach corner {tt ss_cold ff_hot} {
        set path [file join [bench_folder curve_rect_vstore $corner] rect_vstore.txt]
        lappend blocks [table $path {vstore_v idc_ua} 14]
        lappend lines "DATA index $index with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner'"
        incr index
    }
    set data [plot_data rect_vstore $blocks]
    plot curve_rect_vstore.png "Delivered current into VSTORE at -10 dBm available" [caption rect_vstore] \
        [string map [list DATA '$data'] "set xlabel 'VSTORE (V)'
set ylabel 'Current into VSTORE (uA)'
set xrange \[0.1:1.6\]
set yrange \[0:*\]
set key bottom left
plot [join $lines {, }]"]
}

# ------------------------------------------------------------------------------
# Efficiency against available power
# ------------------------------------------------------------------------------

proc curve_rect_power {} {
    set blocks {}
    set lines {}
    set index 0
    foreach corner {tt ss_cold ff_hot} {
        set path [file join [bench_folder curve_rect_power $corner] rect_power.txt]
        lappend blocks [table $path {pav_dbm idc_ua pce_pct} 11]
        lappend lines "DATA index $index using 1:3 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '[dict get $::colours $corner]' title '$corner'"
        incr index
    }
    set data [plot_data rect_power $blocks]
    plot curve_rect_power.png "Conversion efficiency at VSTORE 1.20 V" [caption rect_power] \
        [string map [list DATA '$data'] "set xlabel 'Available power (dBm)'
set ylabel 'Efficiency (%)'
set xrange \[-21:1\]
set yrange \[0:*\]
set key bottom right
plot [join $lines {, }]"]
}

# ------------------------------------------------------------------------------
# Thresholds against the trim code
# ------------------------------------------------------------------------------

proc curve_trim {} {
    set path [file join [bench_folder curve_trim tt] trim_sweep.txt]
    set rows [table $path {code_number vrise_v vfall_v} 32]
    set data [plot_data trim [list $rows]]
    plot curve_trim.png "PGOOD thresholds against the trim code at tt" [caption trim] \
        [string map [list DATA '$data'] "set xlabel 'TRIM code'
set ylabel 'VSTORE at the PGOOD edge (V)'
set xrange \[-1:32\]
set xtics 0,4,31
set key top right
plot DATA using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '#1f60c0' title 'rising', \\
     DATA using 1:3 with linespoints pt 5 ps 0.6 lw 1.5 lc rgb '#d04010' title 'falling'"]
}

# ------------------------------------------------------------------------------
# Hysteresis triangle at code 16
# ------------------------------------------------------------------------------

proc curve_hysteresis {} {
    set path [file join [bench_folder curve_trim tt] hysteresis16.txt]
    lassign [waveform $path {v(vstore) v(pgood)}] times supply pgood

    # The triangle starts at 210 us, after the power-up hold and the fall to
    # 0.70 V.
    set rows {}
    foreach time $times level $supply output $pgood {
        if {$time >= 210e-6} {
            lappend rows [list $level $output]
        }
    }
    if {[llength $rows] < 100} {
        fail "$path holds too little of the triangle ([llength $rows] samples)"
    }
    set sweep [table [file join [bench_folder curve_trim tt] trim_sweep.txt] {code_number vrise_v vfall_v} 32]
    lassign [lindex $sweep 16] code rise fall
    if {$code != 16} {
        fail "row 16 of the trim sweep holds code $code"
    }
    set data [plot_data hysteresis [list $rows]]
    plot curve_hysteresis.png "PGOOD on a 1 mV/us triangle of VSTORE at code 16, tt" [caption hysteresis] \
        [string map [list DATA '$data'] "set label 1 sprintf('rising %.3f V', $rise) at $rise,0.55 offset 0.8,0
set label 2 sprintf('falling %.3f V', $fall) at $fall,0.45 right offset -0.8,0
set xlabel 'VSTORE (V)'
set ylabel 'PGOOD (V)'
set xrange \[0.7:1.35\]
set yrange \[-0.05:1.45\]
set key top left
plot DATA using 1:2 with lines lw 1.5 lc rgb '#1f60c0' title 'PGOOD', \\
     DATA using 1:1 with lines dt 2 lc rgb '#999999' title 'VSTORE'"]
}

# ------------------------------------------------------------------------------
# VSTORE and PGOOD at the ring's enable
# ------------------------------------------------------------------------------

proc curve_ripple {} {
    set path [file join [bench_folder ripple tt] ripple.txt]
    lassign [waveform $path {v(vstore) v(pgood) v(vload)}] times supply pgood vload
    set end [lindex $times end]
    set from [expr {$end - $::ripple_window}]
    # The sample before the window is kept so that the traces start at its
    # left edge, because the run's steps before the enable are long.
    set rows {}
    set before {}
    foreach time $times level $supply output $pgood load $vload {
        set row [list [expr {1e6 * ($time - $end)}] $level $output $load]
        if {$time >= $from} {
            if {$before ne {} && $rows eq {}} {
                lappend rows $before
            }
            lappend rows $row
        }
        set before $row
    }
    if {[llength $rows] < 100} {
        fail "$path holds too little of the window before its end ([llength $rows] samples)"
    }
    set data [plot_data ripple [list $rows]]
    plot curve_ripple.png "VSTORE and PGOOD with the 173-stage ring enabled, tt" [caption ripple] \
        [string map [list DATA '$data'] "set multiplot layout 2,1 title '' margins 0.12,0.96,0.14,0.90 spacing 0,0.08
set ylabel 'VSTORE (V)'
set format y '%.4f'
set xrange \[-$::ripple_window_us:0\]
set key bottom left
plot DATA using 1:2 with lines lw 1.2 lc rgb '#1f60c0' title 'VSTORE'
unset title
unset label 100
set xlabel 'Time before the end of the run (us)'
set ylabel 'V'
set format y '%.2f'
set yrange \[0:1.4\]
plot DATA using 1:3 with lines lw 1.5 lc rgb '#d04010' title 'PGOOD', \\
     DATA using 1:4 with lines lw 1.2 dt 2 lc rgb '#00a0a0' title 'VLOAD'
unset multiplot"]
}

# ------------------------------------------------------------------------------
# The model's charge from 0 V
# ------------------------------------------------------------------------------

proc curve_model {} {
    set path [file join [bench_folder model tt] charge.txt]
    lassign [waveform $path {v(vstore) v(pgood) v(vload)}] times supply pgood vload
    set rows {}
    foreach time $times level $supply output $pgood load $vload {
        lappend rows [list [expr {1e3 * $time}] $level $output $load]
    }
    set data [plot_data model_charge [list $rows]]
    plot curve_model_charge.png "Charge of the 1 uF store from 0 V at -10 dBm, model at tt" [caption model] \
        [string map [list DATA '$data'] "set xlabel 'Time (ms)'
set ylabel 'V'
set yrange \[0:1.6\]
set key top left
plot DATA using 1:2 with lines lw 1.5 lc rgb '#1f60c0' title 'VSTORE', \\
     DATA using 1:3 with lines lw 1.5 lc rgb '#d04010' title 'PGOOD', \\
     DATA using 1:4 with lines lw 1.2 dt 2 lc rgb '#00a0a0' title 'VLOAD'"]
}

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

proc curve_layout {} {
    if {![file readable build/layout/core.gds]} {
        fail "no build/layout/core.gds (run make layout first)"
    }
    set ::picture 1
}

proc picture {} {
    set png [file join $::out core_layout.png]
    if {[catch {exec [python] layout/picture.py build/layout/core.gds $png 2>@1} message]} {
        fail "layout/picture.py failed: $message"
    }
}

# ------------------------------------------------------------------------------
# Plots and record
# ------------------------------------------------------------------------------

# The ripple plot shows the last 0.8 us of the run, which holds the opening
# of the precharge switch and the ring's enable.
set ripple_window    0.8e-6
set ripple_window_us 0.8

set plots   {}
set picture 0
foreach name $only {
    curve_$name
}
file mkdir $out
foreach {png title caption body} $plots {
    draw $png $title $caption $body
}
if {$picture} {
    picture
}

# The record keeps one block a curve. A run that makes some curves replaces
# their blocks and keeps the others.
set record [file join $out curves.txt]
set blocks [dict create]
if {[file exists $record]} {
    set channel [open $record r]
    set name {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z_]+)  \S+\.png$} $line -> name]} {
            dict set blocks $name [list $line]
        } elseif {$name ne {} && [string match "  *" $line]} {
            dict lappend blocks $name $line
        }
    }
    close $channel
}
set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
foreach name $only {
    set block [list "$name  [dict get $curves $name png]"]
    lappend block "  made $date UTC"
    if {$name eq "layout"} {
        lappend block "  layout/picture.py on build/layout/core.gds, drawn core"
    }
    foreach run [dict get $curves $name runs] {
        lassign $run config bench corner what
        if {[dict exists $given ${bench}_$corner]} {
            lappend block "  $bench  $corner  [bench_folder $bench $corner]  $what  (an earlier run, given with -from)"
        } else {
            set seconds [dict get $results $bench/$corner,seconds]
            lappend block "  $bench  $corner  [run_folder $bench $corner]  $what  ($seconds s wall)"
        }
    }
    dict set blocks $name $block
    puts [join $block \n]
}

set lines [list "# Generated by $generator (make curves). Do not edit." \
               "# Each curve, its PNG and the runs that made it: bench, corner, run folder, source."]
foreach name [dict keys $curves] {
    if {[dict exists $blocks $name]} {
        lappend lines "" {*}[dict get $blocks $name]
    }
}
set channel [open $record w]
puts $channel [join $lines \n]
close $channel
puts "curves: wrote $record"
