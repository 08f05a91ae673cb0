# ==============================================================================
# characteristics.tcl  writes the table of characteristics from a sign-off run
# ==============================================================================
# Usage (from the root):
#   tclsh doc/characteristics.tcl RUN_FOLDER LABEL [-root FOLDER] [-config FILE] [-out FILE]
# RUN_FOLDER is a run's build/signoff/NAME and LABEL names the run, for
# example "CI of b2f1a09, 2026-12-25". The configuration, the decks and the
# pending list are read from the checkout that made the run.

namespace eval ::characteristics {}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc ::characteristics::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A key of a dict, or a default where it is missing.
proc ::characteristics::get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# ------------------------------------------------------------------------------
# Configuration (the TOML that signoff reads)
# ------------------------------------------------------------------------------
# Only the forms that the configurations use are read: tables, arrays of
# tables, and keys holding strings, numbers, booleans, one-line arrays and
# inline tables. Anything else stops the script.

proc ::characteristics::skip {text indexName} {
    upvar 1 $indexName index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

proc ::characteristics::value {text indexName} {
    upvar 1 $indexName index
    skip $text index
    set first [string index $text $index]
    if {$first eq "\""} {
        set result {}
        incr index
        while {1} {
            set char [string index $text $index]
            if {$char eq {}} {
                error "unclosed string"
            }
            incr index
            if {$char eq "\""} {
                return $result
            }
            if {$char eq "\\"} {
                set char [string index $text $index]
                incr index
                switch -- $char {
                    n       { set char \n }
                    t       { set char \t }
                    \" - \\ {}
                    default { error "unknown escape \\$char" }
                }
            }
            append result $char
        }
    }
    if {$first eq "\["} {
        set result {}
        incr index
        while {1} {
            skip $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return $result
            }
            lappend result [value $text index]
            skip $text index
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "expected , or \] in an array"
            }
        }
    }
    if {$first eq "\{"} {
        set result [dict create]
        incr index
        while {1} {
            skip $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return $result
            }
            if {![regexp {\A([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
                error "expected a key in an inline table"
            }
            incr index [string length $match]
            dict set result $key [value $text index]
            skip $text index
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\}"} {
                error "expected , or \} in an inline table"
            }
        }
    }
    if {[regexp {\A(true|false|[-+]?[0-9][0-9_.eE+-]*)} [string range $text $index end] match]} {
        incr index [string length $match]
        set number [string map {_ {}} $match]
        if {$match ni {true false} && ![string is double -strict $number]} {
            error "'$match' is not a number"
        }
        return $number
    }
    error "cannot read a value at '[string range $text $index [expr {$index + 20}]]'"
}

# Removes a comment that is not inside a string.
proc ::characteristics::uncomment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$char eq "\\" && $quoted} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# Reads a configuration and the files that it includes. Returns a dict with
# spec (a list of rows, each a dict that also holds 'file'), bench (a list
# of dicts) and the top-level keys.
proc ::characteristics::configuration {path root {result {}}} {
    if {$result eq {}} {
        set result [dict create spec {} bench {} cell {}]
    }
    set current {}
    set number 0
    set pending {}
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim [uncomment $line]]
        if {$pending ne {}} {
            set line "$pending $line"
            set pending {}
        }
        if {$line eq {}} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> table]} {
            if {$current ne {}} {
                dict lappend result {*}$current
            }
            set current [list $table [dict create file $path]]
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> table]} {
            if {$current ne {}} {
                dict lappend result {*}$current
            }
            set current [list table:$table [dict create file $path]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path, line $number: cannot read '$line'"
        }

        # An array or inline table that goes on past the line is joined to
        # the next one.
        set opened [expr {[regexp -all {[\[\{]} $text] - [regexp -all {[\]\}]} $text]}]
        if {$opened > 0 && ![regexp {^"} $text]} {
            set pending $line
            continue
        }
        set index 0
        if {[catch {value $text index} found]} {
            error "$path, line $number: $found"
        }
        if {[string trim [string range $text $index end]] ne {}} {
            error "$path, line $number: text after the value"
        }
        if {$current eq {}} {
            dict set result $key $found
            if {$key eq "include"} {
                foreach include $found {
                    set result [configuration [file join $root $include] $root $result]
                }
            }
        } else {
            lset current 1 [dict replace [lindex $current 1] $key $found]
        }
    }
    if {$pending ne {}} {
        error "$path: unclosed value at the end"
    }
    if {$current ne {}} {
        dict lappend result {*}$current
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

# Splits one CSV line. Quoted fields may hold commas and doubled quotes.
proc ::characteristics::csv_fields {line} {
    set fields {}
    set field {}
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$index + 1}]] eq "\""} {
                append field \"
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq {}} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field {}
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Reads spec/values.csv. Returns a dict from row name to a list of
# {where value} pairs, in the file's order.
proc ::characteristics::values {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path: header is '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields [string trimright $line \r]} fields]} {
            error "$path, line $number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path, line $number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {$row eq {} || $where eq {} || ![string is double -strict $value]} {
            error "$path, line $number: cannot read '$line'"
        }
        dict lappend result $row [list $where $value]
    }
    if {[dict size $result] == 0} {
        error "$path holds no figures"
    }
    return $result
}

# Reads the status column of spec/table.md, which signoff writes. Returns a
# dict from the row's description to its status word (met, missed, measured
# or not measured).
proc ::characteristics::statuses {path} {
    set result [dict create]
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    set lines [split [string trim [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path: header is '[lindex $lines 0]'"
    }
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {![regexp {^\|.*\|$} [string trim $line]] || [llength $cells] != 8} {
            error "$path, line $number: cannot read '$line'"
        }
        set status [lindex $cells 7]
        if {![regexp {^(not measured|met|missed|measured)\M} $status -> word]} {
            error "$path, line $number: unknown status '$status'"
        }
        dict set result [lindex $cells 0] $word
    }
    return $result
}

# Reads the pending list: one key and its reason a line.
proc ::characteristics::pending {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq {} || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path: cannot read '$line'"
        }
        lappend result $key $reason
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The worst of a row's {where value} pairs: the smallest for a row with a
# lower limit, the largest for one with an upper limit, and for a row with
# both the one nearest to a limit. Returns {where value}.
proc ::characteristics::worst {pairs low high} {
    if {[llength $pairs] == 0} {
        error "no figure to choose the worst from"
    }
    if {$low eq {} && $high eq {}} {
        error "a row with no limit has no worst figure"
    }
    set found {}
    foreach pair $pairs {
        lassign $pair where value
        if {![string is double -strict $value]} {
            error "'$value' at $where is not a figure"
        }
        set margins {}
        if {$low ne {}} {
            lappend margins [expr {$value - $low}]
        }
        if {$high ne {}} {
            lappend margins [expr {$high - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$found eq {} || $margin < $best} {
            set found $pair
            set best $margin
        }
    }
    return $found
}

# The pairs of one corner: where is the corner itself or begins with it and
# a space or a comma (samples, sweep points and statistics).
proc ::characteristics::at_corner {pairs corner} {
    set result {}
    foreach pair $pairs {
        set where [lindex $pair 0]
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
            lappend result $pair
        }
    }
    return $result
}

proc ::characteristics::number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.5g $value]
}

proc ::characteristics::limit {row} {
    set unit [get $row unit {}]
    set low  [get $row min {}]
    set high [get $row max {}]
    if {$low ne {} && $high ne {}} {
        return "$low to $high $unit"
    }
    if {$low ne {}} {
        return "at least $low $unit"
    }
    if {$high ne {}} {
        return "at most $high $unit"
    }
    return "none"
}

# Worst figure and where it was found, as two cells.
proc ::characteristics::worst_cells {row pairs} {
    set unit [dict get $row unit]
    if {[llength $pairs] == 0} {
        return [list "not measured" "-"]
    }
    set low  [get $row min {}]
    set high [get $row max {}]
    if {$low eq {} && $high eq {}} {
        set values [lmap pair $pairs {lindex $pair 1}]
        set least    [lsearch -inline -index 1 -real $pairs [tcl::mathfunc::min {*}$values]]
        set greatest [lsearch -inline -index 1 -real $pairs [tcl::mathfunc::max {*}$values]]
        return [list "[number [lindex $least 1]] to [number [lindex $greatest 1]] $unit" \
            "[lindex $least 0] to [lindex $greatest 0]"]
    }
    lassign [worst $pairs $low $high] where value
    return [list "[number $value] $unit" $where]
}

# The typical figure: the tt value, the worst of the tt values where the row
# sweeps a parameter, the mean of the tt samples, or the range of a
# statistic.
proc ::characteristics::typical {row pairs} {
    set unit [dict get $row unit]
    set typical [at_corner $pairs tt]
    if {[llength $typical] == 0 && [dict exists $row corners] && "tt" ni [dict get $row corners]} {
        return "not run at tt"
    }
    if {[llength $typical] == 0} {
        return "not measured at tt"
    }
    set values [lmap pair $typical {lindex $pair 1}]
    if {[dict exists $row statistic]} {
        set count [dict get $row samples]
        return "[number [tcl::mathfunc::min {*}$values]] to [number [tcl::mathfunc::max {*}$values]] $unit\
            ([dict get $row statistic] range of $count samples)"
    }
    if {[dict exists $row samples]} {
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        return "[number $mean] $unit (mean of [llength $values] samples)"
    }
    if {[llength $typical] == 1} {
        return "[number [lindex $values 0]] $unit"
    }
    set low  [get $row min {}]
    set high [get $row max {}]
    lassign [worst $typical $low $high] where value
    return "[number $value] $unit ($where)"
}

# ------------------------------------------------------------------------------
# Source of each figure
# ------------------------------------------------------------------------------
# The model bench is the model. A command bench simulates the extracted core
# when its cell list holds core. A deck does when it instantiates core, or
# the macro top pop_rail, which holds it. Every other bench is schematic.

proc ::characteristics::instances {text} {
    set text [regsub -all {\n\+} $text " "]
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S*\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set words [lsearch -all -inline -not -glob $words *=*]
            lappend result [string tolower [lindex $words end]]
        }
    }
    return $result
}

proc ::characteristics::source {configuration bench root} {
    if {$bench eq "model"} {
        return model
    }
    foreach entry [dict get $configuration bench] {
        if {[dict get $entry name] ne $bench} {
            continue
        }
        if {[dict exists $entry deck]} {
            set cells [instances [slurp [file join $root [dict get $entry deck]]]]
        } elseif {[dict exists $entry cell]} {
            set cells [dict get $entry cell]
        } else {
            error "bench $bench has neither a deck nor a cell list"
        }
        if {"core" in $cells || "pop_rail" in $cells} {
            return "extracted core"
        }
        return schematic
    }
    return "no bench"
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc ::characteristics::pending_match {pendingList name row} {
    foreach {key reason} $pendingList {
        if {[string match $key $name:spec:$row]} {
            return 1
        }
    }
    return 0
}

# One line of cells for each row of the configuration.
proc ::characteristics::rows {configuration values statusList pendingList name root limits} {
    set result {}
    foreach row [dict get $configuration spec] {
        set row_name [dict get $row name]
        if {![dict exists $row unit]} {
            dict set row unit {}
        }
        set pairs [get $values $row_name {}]
        lassign [worst_cells $row $pairs] worst where
        set typical [expr {[llength $pairs] ? [typical $row $pairs] : "not measured"}]

        set about [get $row about $row_name]
        if {[dict exists $statusList $about]} {
            set status [dict get $statusList $about]
        } elseif {[dict exists $statusList $row_name]} {
            set status [dict get $statusList $row_name]
        } else {
            error "row $row_name is not in the run's table"
        }
        if {[llength $pairs] == 0} {
            set status "not measured"
        }
        if {[pending_match $pendingList $name $row_name]} {
            append status ", pending"
        }

        set kind [expr {[file normalize [dict get $row file]] eq [file normalize $limits] ? "specification" : "project"}]
        if {[get $row stretch false]} {
            append kind ", stretch"
        }
        set figure [get $row figure {}]
        set bench [lindex [split $figure .] 0]
        lappend result [list $row_name $kind [limit $row] $worst $where $typical \
            [source $configuration $bench $root] $status]
    }
    return $result
}

proc ::characteristics::list_table {widths header rows} {
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""
    foreach cells [concat [list $header] $rows] {
        set first 1
        foreach cell $cells {
            lappend lines "   [expr {$first ? {*} : { }}] - [string map {* \\* | \\|} $cell]"
            set first 0
        }
    }
    return [join $lines \n]
}

# The text of 'path' with 'block' in place of what stands between the line
# 'begin' and the line 'end'.
proc ::characteristics::between {path text begin end block} {
    set first [string first $begin\n $text]
    set last  [string first \n$end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no '$begin' and '$end' markers"
    }
    return [string cat [string range $text 0 [expr {$first + [string length $begin]}]] \
        $block [string range $text $last end]]
}

# The two tables, each with the sentences that introduce it.
proc ::characteristics::blocks {label folder rows pendingList} {
    set table {}
    lappend table "The table below was generated by doc/characteristics.tcl from the sign-off" \
        "run in $folder ($label). It gives every row of the sign-off configuration" \
        "of that run: the specification's rows, the project's own rows and the" \
        "stretch rows, which gate nothing. The worst figure is taken over every" \
        "corner, sweep point and mismatch sample of the row, and the typical figure" \
        "at tt. A row without a figure is printed as not measured." ""
    lappend table "The source column follows the testbench. The model testbench gives a figure" \
        "of the Verilog-A model. A testbench whose deck instantiates the core or the" \
        "macro top (pop_rail), or whose command lists the core among its cells," \
        "simulates the core's extracted layout (capacitance only) with the other" \
        "blocks as schematics. Every other testbench simulates schematics only." ""
    lappend table [list_table "14 10 10 12 12 16 10 12" \
        {Row Kind Limit Worst Where Typical Source Status} $rows]

    set open {}
    lappend open "The following items stand in the pending list (signoff/pending) of the" \
        "checkout that these tables were generated in, each with its reason." ""
    set pendingRows {}
    foreach {key reason} $pendingList {
        lappend pendingRows [list $key $reason]
    }
    if {[llength $pendingRows] == 0} {
        lappend open "The pending list was empty."
    } else {
        lappend open [list_table "20 80" {Key Reason} $pendingRows]
    }
    return [list [join $table \n] [join $open \n]]
}

# Writes the tables into a document between its marker comments
#   .. characteristics begin / .. characteristics end
#   .. open items begin / .. open items end
# or, for a file without them, as a document of their own.
proc ::characteristics::write {path label folder rows pendingList} {
    lassign [blocks $label $folder $rows $pendingList] table open
    set note ".. Generated by doc/characteristics.tcl up to the end marker. Do not edit."
    if {[file exists $path]} {
        set text [slurp $path]
        foreach {marker block} [list characteristics $table {open items} $open] {
            set text [between $path $text ".. $marker begin" ".. $marker end" \n$note\n\n$block\n]
        }
    } else {
        set title "pop-rail electrical characteristics"
        set lines {}
        lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""
        lappend lines "1 Characteristics" "=================" "" $table ""
        lappend lines "2 Open items" "============" "" $open
        set text [join $lines \n]\n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The first table in Markdown, between the comments <!-- results begin -->
# and <!-- results end --> of a README.
proc ::characteristics::readme {path label rows} {
    set lines [list "<!-- Generated by doc/characteristics.tcl from $label. Do not edit. -->" "" \
        "| Row | Kind | Limit | Worst | Where | Typical | Source | Status |" \
        "|-----|------|-------|-------|-------|---------|--------|--------|"]
    foreach cells $rows {
        lappend lines "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
    }
    set text [between $path [slurp $path] "<!-- results begin -->" "<!-- results end -->" [join $lines \n]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ::characteristics::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh doc/characteristics.tcl RUN_FOLDER LABEL \[-root FOLDER\] \[-config FILE\] \[-out FILE\] \[-readme FILE\]"
    }
    lassign $arguments folder label
    set folder [string trimright $folder /]
    set root [pwd]
    if {[regexp {^(.*)/build/signoff/[^/]+$} [file normalize $folder] -> above]} {
        set root $above
    }
    set config {}
    set out doc/datasheet.rst
    set readme {}
    foreach {option value} [lrange $arguments 2 end] {
        switch -- $option {
            -root   { set root $value }
            -config { set config $value }
            -out    { set out $value }
            -readme { set readme $value }
            default { error "unknown option '$option'" }
        }
    }
    if {$config eq {}} {
        set config [file join $root signoff [file tail $folder].toml]
    }

    # Pending keys begin with the configuration's name, which is its file's
    # unless it sets one.
    set configuration [configuration $config $root]
    set name [get $configuration name [file rootname [file tail $config]]]
    if {![dict exists $configuration include]} {
        error "$config includes no limits file"
    }
    set limits [file join $root [lindex [dict get $configuration include] 0]]
    set values      [values [file join $folder spec values.csv]]
    set statusList  [statuses [file join $folder spec table.md]]
    set pendingList [pending [file join $root signoff pending]]
    foreach row [dict keys $values] {
        if {$row ni [lmap entry [dict get $configuration spec] {dict get $entry name}]} {
            error "the run has figures for $row, which is no row of $config"
        }
    }
    set rows [rows $configuration $values $statusList $pendingList $name $root $limits]
    write $out $label $folder $rows $pendingList
    if {$readme ne {}} {
        readme $readme $label $rows
        return "wrote $out and $readme ([llength $rows] rows)"
    }
    return "wrote $out ([llength $rows] rows)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::characteristics::main $::argv} message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
    puts "characteristics: $message"
}
