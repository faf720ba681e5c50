#!/usr/bin/env tclsh
# Prints the main job's table: the whole-tile figures of each range at one corner, read from
# the run folders that `signoff sim` left. The low range's scenario runs as two benches, whose
# figures are joined in order.

namespace eval tile_table {}

# Every "name = value" line of the deck's log and the post-processor's log.
proc tile_table::read_figures {folder} {
    set figures [dict create]
    set found 0
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        incr found
        set handle [open $path]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
                if {![string is double -strict $value]} { error "$path: $name is not a number: $value" }
                dict lappend figures $name $value
            }
        }
        close $handle
    }
    if {!$found} { error "no run.log or post.log in $folder" }
    return $figures
}

proc tile_table::values {figures name} {
    if {![dict exists $figures $name]} { error "no figure $name" }
    return [dict get $figures $name]
}

proc tile_table::cell {figures name format} {
    return [join [lmap value [values $figures $name] {format $format $value}] " / "]
}

# ROWS
# label, figure, format
set tile_table::rows {
    {"wake, ENABLE to READY (ns), after the ramp / after a sleep" wake_ns %.1f}
    {"CM at READY against settled (mV), V1 and V2, each wake" cm_error_mv %.2f}
    {"f0 from the ring-down (MHz)" ring_f0_mhz %.3f}
    {"Q from the ring-down" ring_q %.2f}
    {"supply current after READY (mA)" supply_ma %.3f}
    {"sleep current (uA), after the ramp / after a burst" sleep_ua %.3f}
}

# Benches of each column, in the order of their figures.
set tile_table::columns {
    {system_high}
    {system_low system_low_rewake}
}

proc tile_table::main {folder corner} {
    set columns {}
    foreach benches $tile_table::columns {
        set figures [dict create]
        foreach bench $benches {
            dict for {name values} [read_figures [file join $folder $bench $corner]] {
                dict lappend figures $name {*}$values
            }
        }
        lappend columns $figures
    }
    set lines [list [format "%-62s | %-28s | %s" "figure at $corner" "high range" "low range"]]
    lappend lines [string repeat - 62]-|-[string repeat - 28]-|-[string repeat - 28]
    foreach row $tile_table::rows {
        lassign $row label name format
        lappend lines [format "%-62s | %-28s | %s" $label \
            [cell [lindex $columns 0] $name $format] [cell [lindex $columns 1] $name $format]]
    }
    return [join $lines "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tile_table.tcl SPEC_FOLDER CORNER"
        exit 1
    }
    if {[catch {puts [tile_table::main {*}$argv]} message]} {
        puts stderr "tile_table: $message"
        exit 1
    }
}
