# ==============================================================================
# test_characteristics.tcl  tests of the table of characteristics
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set case  [file join $here cases characteristics]
set build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] characteristics_test_[pid]]
file mkdir $build
source [file join $here .. doc characteristics.tcl]

# Runs the generator on a run folder of the test case and returns the
# written file's text.
proc generate {run} {
    set out [file join $::build [file tail $run].rst]
    file delete $out
    ::characteristics::main [list [file join $::case $run] "test case" \
        -root $::case -config [file join $::case signoff case.toml] -out $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

# The cells of one row of the first table, by the row's name.
proc row_cells {text name} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $name"]
    if {$start < 0} {
        return {}
    }
    set cells [list $name]
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + 7}]] {
        lappend cells [regsub {^     - } $line {}]
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

test worst-min-1 {lower limit, worst last} -body {
    ::characteristics::worst {{tt 36.5} {ss_cold 31.5}} 13 {}
} -result {ss_cold 31.5}

test worst-min-2 {lower limit, worst first} -body {
    ::characteristics::worst {{ss_cold 31.5} {tt 36.5}} 13 {}
} -result {ss_cold 31.5}

test worst-max-1 {upper limit, worst last} -body {
    ::characteristics::worst {{tt 1.0} {ff_hot 4.0}} {} 15
} -result {ff_hot 4.0}

test worst-max-2 {upper limit, worst first} -body {
    ::characteristics::worst {{ff_hot 4.0} {tt 1.0}} {} 15
} -result {ff_hot 4.0}

test worst-both {both limits: the figure nearest to either} -body {
    list [::characteristics::worst {{a 1.10} {b 1.125} {c 1.08}} 1.07 1.13] \
         [::characteristics::worst {{c 1.075} {b 1.12} {a 1.10}} 1.07 1.13]
} -result {{b 1.125} {c 1.075}}

test worst-negative {a negative figure below an upper limit is the least worst} -body {
    ::characteristics::worst {{tt -3302.65} {ss_cold -2838.19}} {} 15
} -result {ss_cold -2838.19}

test worst-empty {no figure fails} -body {
    ::characteristics::worst {} 13 {}
} -returnCodes error -match glob -result {no figure*}

test worst-garbled {a figure that is no number fails} -body {
    ::characteristics::worst {{tt 36.5} {ss_cold 3l.5}} 13 {}
} -returnCodes error -match glob -result {*not a figure}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test values-read {quoted fields and the file's order} -body {
    set values [::characteristics::values [file join $case run spec values.csv]]
    list [dict get $values current] [dict get $values efficiency]
} -result {{{tt 36.5} {ss_cold 31.5} {ff_hot 41.5}} {{{tt vhold=1.1} 40.0} {{tt vhold=1.2} 44.0}}}

test values-missing {a missing values.csv fails} -body {
    ::characteristics::values [file join $case nothing spec values.csv]
} -returnCodes error -match glob -result {cannot read*}

test values-garbled {a garbled line fails} -body {
    ::characteristics::values [file join $case run_garbled spec values.csv]
} -returnCodes error -match glob -result {*line 8: cannot read*}

test values-fields {a line with too few fields fails} -body {
    set path [file join $build short.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\ncurrent,tt,36.5,uA"
    close $channel
    ::characteristics::values $path
} -returnCodes error -match glob -result {*4 fields, not 5}

test configuration-read {rows of the included file come first, with their values} -body {
    set configuration [::characteristics::configuration [file join $case signoff case.toml] $case]
    set rows [dict get $configuration spec]
    list [lmap row $rows {dict get $row name}] \
        [dict get [lindex $rows end] about] [dict get [lindex $rows end] at] \
        [dict get [lindex $rows 5] corners]
} -result {{current current_first ripple ripple_first agreement threshold efficiency} {Efficiency [stretch], with # in its text} {vhold {1.1 1.2}} {tt ss_cold}}

test configuration-garbled {a line that is no key, value or table fails} -body {
    set path [file join $build garbled.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"a\"\nmin 13"
    close $channel
    ::characteristics::configuration $path $build
} -returnCodes error -match glob -result {*line 3: cannot read*}

# ------------------------------------------------------------------------------
# Source of each figure
# ------------------------------------------------------------------------------

test source-rule {model, decks and commands} -body {
    set configuration [::characteristics::configuration [file join $case signoff case.toml] $case]
    lmap bench {rectdeck coredeck trimcommand model absent} {
        ::characteristics::source $configuration $bench $case
    }
} -result {schematic {extracted core} {extracted core} model {no bench}}

# ------------------------------------------------------------------------------
# Whole table
# ------------------------------------------------------------------------------

test table-min {worst of a lower limit in both orders, typical at tt} -body {
    set text [generate run]
    list [row_cells $text current] [row_cells $text current_first]
} -result {{current specification {at least 13.0 uA} {31.5 uA} ss_cold {36.5 uA} schematic met} {current_first specification {at least 13.0 uA} {20 uA} ss_cold {24 uA} schematic met}}

test table-max {worst of an upper limit in both orders} -body {
    set text [generate run]
    list [row_cells $text ripple] [row_cells $text ripple_first]
} -result {{ripple specification {at most 15 mV} {4 mV} ff_hot {1 mV} {extracted core} met} {ripple_first specification {at most 15 mV} {6 mV} ff_hot {2 mV} {extracted core} met}}

test table-unmeasured {a row with no figure is kept, with its pending mark} -body {
    row_cells [generate run] agreement
} -result {agreement specification {at most 5 %} {not measured} - {not measured} model {not measured, pending}}

test table-samples {samples: the worst sample and the mean at tt} -body {
    row_cells [generate run] threshold
} -result {threshold specification {1.07 to 1.13 V} {1.075 V} {ss_cold sample 2} {1.11 V (mean of 2 samples)} {extracted core} met}

test table-stretch {a project's stretch row with a sweep} -body {
    row_cells [generate run] efficiency
} -result {efficiency {project, stretch} {at least 18 %} {40 %} {tt vhold=1.1} {40 % (tt vhold=1.1)} schematic met}

test table-pending {the pending list is the second table} -body {
    set text [generate run]
    regexp {2 Open items.*\* - case:spec:agreement\n     - the model is not built\n   \* - datasheet\n     - not written} $text
} -result 1

test table-missing {a run folder with no values.csv fails} -body {
    generate nothing
} -returnCodes error -match glob -result {cannot read*values.csv}

test table-garbled {a run with a garbled line fails and writes nothing} -body {
    catch {generate run_garbled} message
    list $message [file exists [file join $build run_garbled.rst]]
} -result {{*line 8: cannot read*} 0} -match glob

test table-status {an unknown status in table.md fails} -body {
    set run [file join $build status]
    file mkdir [file join $run spec]
    file copy -force [file join $case run spec values.csv] [file join $run spec values.csv]
    set channel [open [file join $case run spec table.md] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $run spec table.md] w]
    puts -nonewline $channel [string map {"| met on the schematic |" "| fine |"} $text]
    close $channel
    ::characteristics::main [list $run "test case" -root $case \
        -config [file join $case signoff case.toml] -out [file join $build status.rst]]
} -returnCodes error -match glob -result {*unknown status 'fine'}

test table-markers {the tables go between the markers of a document and nowhere else} -body {
    set out [file join $build document.rst]
    set channel [open $out w]
    puts $channel "Intro\n\n.. characteristics begin\nold table\n.. characteristics end\n\nMiddle\n\n.. open items begin\n.. open items end\n\nEnd"
    close $channel
    foreach pass {1 2} {
        ::characteristics::main [list [file join $case run] "test case" -root $case \
            -config [file join $case signoff case.toml] -out $out]
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list [string match "Intro\n\n.. characteristics begin\n*" $text] [string first "old table" $text] \
        [regexp -all {list-table} $text] [string match "*.. open items end\n\nEnd\n" $text] \
        [regexp -all {Generated by doc/characteristics.tcl} $text]
} -result {1 -1 2 1 2}

test table-no-markers {a document without the markers fails} -body {
    set out [file join $build plain.rst]
    set channel [open $out w]
    puts $channel "A document\n"
    close $channel
    ::characteristics::main [list [file join $case run] "test case" -root $case \
        -config [file join $case signoff case.toml] -out $out]
} -returnCodes error -match glob -result {*no '.. characteristics begin'*}

test table-readme {the Markdown table goes between the README's markers} -body {
    set out [file join $build readme_case.rst]
    file delete $out
    set readme [file join $build README.md]
    set channel [open $readme w]
    puts $channel "# Title\n\n<!-- results begin -->\nSTALE\n<!-- results end -->\n\nAfter"
    close $channel
    foreach pass {1 2} {
        file delete $out
        ::characteristics::main [list [file join $case run] "test case" -root $case \
            -config [file join $case signoff case.toml] -out $out -readme $readme]
    }
    set channel [open $readme r]
    set text [read $channel]
    close $channel
    list [string first STALE $text] [regexp -all {\| Row \| Kind} $text] [string match "*<!-- results end -->\n\nAfter\n" $text] \
        [expr {[regexp -all -line {^\| [a-z_]+ \|} $text] > 0}]
} -result {-1 1 1 1}

file delete -force $build
cleanupTests
