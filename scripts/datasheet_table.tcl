#!/usr/bin/env tclsh
# Writes the datasheet's table of figures from the values.csv of sign-off runs, the rows of their
# configurations and the committed map of each bench's netlist (doc/datasheet_sources.txt).

source [file join [file dirname [info script]] figures_rst.tcl]

namespace eval datasheet_table {}

# CONFIGURATIONS
# Only what signoff/*.toml uses: [[table]] and [table] headers, and one key a line holding a
# string, a number, a boolean, an inline table or an array on one line.
proc datasheet_table::toml_value {path text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} { return [subst -nocommands -novariables $string] }
    if {[string is double -strict $text] || $text in {true false}} { return $text }
    if {[regexp {^\{.*\}$} $text]} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set values {}
        foreach {- item -} [regexp -all -inline {\s*("(?:[^"\\]|\\.)*"|[^,\s]+)\s*(,|$)} $items] {
            lappend values [toml_value $path $item]
        }
        return $values
    }
    error "$path: cannot read value: $text"
}

proc datasheet_table::strip_comment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach char [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# A list of entries {section fields}, the included files' entries first.
proc datasheet_table::read_toml {root path} {
    set file [file join $root $path]
    if {![file readable $file]} { error "cannot read $file" }
    set handle [open $file]
    set lines [split [read $handle] "\n"]
    close $handle

    set included {}
    set entries {}
    set section ""
    set fields [dict create]
    foreach line $lines {
        set line [string trim [strip_comment $line]]
        if {$line eq ""} continue
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]$} $line -> name] || [regexp {^\[([A-Za-z_.]+)\]$} $line -> name]} {
            lappend entries [list $section $fields]
            set section $name
            set fields [dict create]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            set value [toml_value $file $value]
            if {$section eq "" && $key eq "include"} {
                lappend included {*}[read_toml $root $value]
            } else {
                dict set fields $key $value
            }
        } else {
            error "$file: cannot read line: $line"
        }
    }
    lappend entries [list $section $fields]
    return [concat $included $entries]
}

# Benches, layout cells and spec rows of one configuration.
proc datasheet_table::configuration {root path} {
    set benches [dict create]
    set layouts {}
    set rows {}
    foreach entry [read_toml $root $path] {
        lassign $entry section fields
        switch -- $section {
            bench {
                dict set benches [dict get $fields name] $fields
            }
            cell {
                if {[dict exists $fields layout]} { lappend layouts [dict get $fields name] }
            }
            spec {
                lappend rows $fields
            }
        }
    }
    return [dict create path $path benches $benches layouts $layouts rows $rows]
}

# NETLISTS
# Instances of a SPICE file and of every file it includes, as a dict: subcircuit name (or
# "" for the top level) to the names that it instantiates.
proc datasheet_table::instances {root path {found {}}} {
    set file [file join $root $path]
    if {![file readable $file]} { return $found }
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set parent ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set parent [lindex $words 1]
            if {![dict exists $found $parent]} { dict set found $parent {} }
        } elseif {$first eq ".ends"} {
            set parent ""
        } elseif {$first in {.include .inc}} {
            set found [instances $root [string trim [lindex $words 1] {"'}] $found]
        } elseif {[string match x* $first]} {
            set names [lmap word [lrange $words 1 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict lappend found $parent [lindex $names end]
        }
    }
    return $found
}

proc datasheet_table::held {definitions tops} {
    set held {}
    set queue $tops
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $held} continue
        lappend held $name
        if {[dict exists $definitions $name]} { lappend queue {*}[dict get $definitions $name] }
    }
    return $held
}

# Cells that a bench holds: its cell list, or for a plain deck the deck's instances, with
# what every project subcircuit below them holds.
proc datasheet_table::bench_cells {root bench} {
    set definitions [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $root spice] *.spice]] {
        set definitions [instances $root [file join spice [file tail $path]] $definitions]
    }
    set tops {}
    if {[dict exists $bench cell]} { lappend tops {*}[dict get $bench cell] }
    if {[dict exists $bench deck]} {
        set deck [instances $root [dict get $bench deck]]
        if {[dict exists $deck ""]} { lappend tops {*}[dict get $deck ""] }
        dict for {name children} $deck {
            if {$name ne "" && ![dict exists $definitions $name]} { dict set definitions $name $children }
        }
    }
    return [held $definitions $tops]
}

# SOURCE MAP
proc datasheet_table::read_map {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set map [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> bench source]} { error "$path: no source for $line" }
        if {[dict exists $map $bench]} { error "$path: $bench has two lines" }
        dict set map $bench $source
    }
    return $map
}

proc datasheet_table::bench_of {figure} {
    return [lindex [split $figure .] 0]
}

# Every fault found, in one message.
proc datasheet_table::check_map {root configurations map} {
    set faults {}
    set known [dict create]
    foreach configuration $configurations {
        dict for {name bench} [dict get $configuration benches] {
            dict set known $name [list $configuration $bench]
        }
        foreach row [dict get $configuration rows] {
            set name [bench_of [dict get $row figure]]
            if {![dict exists $known $name] && ![dict exists [dict get $configuration benches] $name]
                && $name ni [dict get $configuration layouts]} {
                dict set known $name [list $configuration {}]
            }
        }
    }

    dict for {name pair} $known {
        if {![dict exists $map $name]} { lappend faults "bench $name has no line in the source map" }
    }
    dict for {name source} $map {
        if {![dict exists $known $name]} {
            lappend faults "the source map names $name, which no configuration has"
            continue
        }
        lassign [dict get $known $name] configuration bench
        set layouts [dict get $configuration layouts]
        foreach claimed [regexp -all -inline -nocase {\mextracted\s+[a-z_0-9]+} $source] {
            set cell [lindex $claimed 1]
            if {$cell ni $layouts} {
                lappend faults "$name: the source map calls $cell extracted, but [dict get $configuration path] gives it no layout"
            }
        }
        # A row's bench that is not defined yet holds nothing to check.
        if {![llength $bench]} continue
        set cells [bench_cells $root $bench]
        foreach cell $layouts {
            set holds [expr {$cell in $cells}]
            set said [regexp -nocase "\\mextracted\\s+$cell\\M" $source]
            if {$said && !$holds} {
                lappend faults "$name: the source map says extracted $cell, but the bench holds no $cell"
            } elseif {$holds && !$said} {
                lappend faults "$name: the bench holds $cell, which is extracted, but the source map does not say so"
            }
        }
    }
    if {[llength $faults]} { error [join $faults "\n"] }
}

# VALUES
# Row name to a list of {where value unit}, in the order of the file.
proc datasheet_table::read_values {path} {
    set values [dict create]
    foreach fields [values_csv::rows $path] {
        lassign $fields row where value unit
        if {$row eq "" || $where eq ""} { error "$path: no row or corner: [join $fields ,]" }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# Least and greatest over every corner and sample, and the typical value at tt, given as a
# span where the row prints several values there.
proc datasheet_table::summary {entries} {
    set all [lmap entry $entries {lindex $entry 1}]
    set typical {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "tt"} { lappend typical [lindex $entry 1] }
    }
    set least [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]
    if {![llength $typical]} {
        set typ ""
    } else {
        set low [number [tcl::mathfunc::min {*}$typical]]
        set high [number [tcl::mathfunc::max {*}$typical]]
        set typ [expr {$low eq $high ? $low : "$low to $high"}]
    }
    return [list [number $least] $typ [number $greatest]]
}

proc datasheet_table::number {value} { return [format %.4g $value] }

proc datasheet_table::limit {row} {
    set text ""
    if {[dict exists $row min] && [dict exists $row max]} {
        set low [dict get $row min]
        set high [dict get $row max]
        set text [expr {$low == $high ? "exactly $low" : "$low to $high"}]
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set text "at most [dict get $row max]"
    }
    if {[dict exists $row corners]} { append text ", [join [dict get $row corners] {, }] only" }
    if {[dict exists $row stretch] && [dict get $row stretch]} { append text " (stretch)" }
    return $text
}

proc datasheet_table::describe {row} {
    set text [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $row samples]} { append text ", [dict get $row samples] mismatch samples" }
    return "$text (``[dict get $row name]``)"
}

# OUTPUT

proc datasheet_table::report_line {folder} {
    set path [file join $folder report.json]
    if {![file readable $path]} { return "It has no report.json, so it is a run of single benches, not a whole sign-off." }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set line ""
    if {[regexp {"verdict"\s*:\s*"([A-Z]+)"} $text -> verdict]} { set line "Its verdict was SIGNOFF $verdict" }
    set date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {$line eq ""} { return "Its report.json was written at $date and holds no verdict." }
    return "$line, and its report.json was written at $date."
}

# Arguments: the source map, the commit (or ""), then pairs of a configuration and its run
# folder. A run folder after the first that does not exist leaves its rows out.
proc datasheet_table::main {root map_path commit pairs} {
    set configurations {}
    foreach {path folder} $pairs { lappend configurations [configuration $root $path] }
    set map [read_map $map_path]
    check_map $root $configurations $map

    set text ".. Generated by scripts/datasheet_table.tcl from the runs named below; do not edit.\n\n"
    set lines {}
    set first 1
    foreach {path folder} $pairs configuration $configurations {
        set values_path [file join $folder spec values.csv]
        if {!$first && ![file exists $folder]} {
            append text "There is no run of $path in $folder, so its rows are not listed.\n\n"
            continue
        }
        set first 0
        set values [read_values $values_path]
        append text "The rows of $path come from the run in $folder. [report_line $folder]\n\n"
        foreach row [dict get $configuration rows] {
            set name [dict get $row name]
            set bench [bench_of [dict get $row figure]]
            set source [expr {[dict exists $map $bench] ? [dict get $map $bench] : "layout of $bench"}]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            if {[dict exists $values $name]} {
                set entries [dict get $values $name]
                lassign [summary $entries] least typ greatest
                if {$unit eq ""} { set unit [lindex $entries 0 2] }
            } else {
                lassign {"not run" "not run" "not run"} least typ greatest
            }
            lappend lines [list [describe $row] [limit $row] $least $typ $greatest $unit $source $bench]
        }
    }
    if {$commit ne ""} {
        append text "The project was at commit $commit.\n\n"
    } else {
        append text "No commit was given to the generator.\n\n"
    }
    append text [rst::list_table {figure limit min typ max unit source bench} $lines]
    return $text
}

if {[info script] eq $::argv0} {
    set usage "usage: datasheet_table.tcl SOURCE_MAP COMMIT CONFIG RUN_FOLDER \[CONFIG RUN_FOLDER ...\]"
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        puts stderr $usage
        exit 1
    }
    set pairs [lrange $argv 2 end]
    if {[catch {puts -nonewline [datasheet_table::main . [lindex $argv 0] [lindex $argv 1] $pairs]} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
