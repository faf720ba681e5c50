#!/usr/bin/env tclsh
# Compares the figures of one run folder at the deck's own tolerances with the same folder
# rerun at reltol = 1e-4, one line per printed value.

source [file join [file dirname [info script]] tile_table.tcl]

namespace eval convergence {}

# RULES
# Figures in mV get an absolute bound, because 1 % of a value near zero lies below ngspice's
# own voltage tolerance. A figure that no rule names is printed and left unjudged.
proc convergence::rule {name} {
    if {[regexp {_mv$|_mv_per_us$} $name]} { return mv }
    if {$name in {hold_edges ready_edges} || [string match range_toggle_* $name]} { return equal }
    if {$name in {wake_ns supply_ma sleep_ua ring_q ring_f0_mhz cm_v1_v}} { return percent }
    return none
}

set convergence::rule_text {
    mv "within 0.1 mV"
    equal "equal"
    percent "within 1 %"
    none "none"
}

# Bounds take a little slack for binary rounding, so that 0.1 mV printed is 0.1 mV.
proc convergence::holds {rule deck tight} {
    set difference [expr {abs($tight - $deck)}]
    switch -- $rule {
        mv { return [expr {$difference <= 0.1 * (1 + 1e-9)}] }
        equal { return [expr {$tight == $deck}] }
        percent { return [expr {$difference <= 0.01 * abs($deck) * (1 + 1e-9)}] }
    }
    error "unknown rule $rule"
}

proc convergence::difference {rule deck tight} {
    if {$tight == $deck} { return 0 }
    set text [format %+.4g [expr {$tight - $deck}]]
    if {$rule eq "percent" && $deck != 0} {
        append text [format " (%+.3f %%)" [expr {100.0 * ($tight - $deck) / abs($deck)}]]
    }
    return $text
}

# PAIRING
# Values pair by name and by the order printed. A name printed a different number of times in
# the two folders gives its unpaired values a line of their own, which misses.
proc convergence::printed {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return {}
}

proc convergence::rows {deck_folder tight_folder} {
    set deck [tile_table::read_figures $deck_folder]
    set tight [tile_table::read_figures $tight_folder]
    set names [dict keys $deck]
    foreach name [dict keys $tight] {
        if {$name ni $names} { lappend names $name }
    }

    set rows {}
    foreach name $names {
        set deck_values [printed $deck $name]
        set tight_values [printed $tight $name]
        set count [expr {max([llength $deck_values], [llength $tight_values])}]
        set rule [rule $name]
        for {set index 0} {$index < $count} {incr index} {
            set label $name
            if {$count > 1} { append label "\[[expr {$index + 1}]\]" }
            set deck_value [lindex $deck_values $index]
            set tight_value [lindex $tight_values $index]
            if {$deck_value eq "" || $tight_value eq ""} {
                set verdict "unpaired"
                set difference "-"
                if {$deck_value eq ""} { set deck_value "-" }
                if {$tight_value eq ""} { set tight_value "-" }
            } else {
                set difference [difference $rule $deck_value $tight_value]
                if {$rule eq "none"} {
                    set verdict "not judged"
                } elseif {[holds $rule $deck_value $tight_value]} {
                    set verdict "holds"
                } else {
                    set verdict "MISSES"
                }
            }
            lappend rows [list $label $deck_value $tight_value $difference \
                [dict get $convergence::rule_text $rule] $verdict]
        }
    }
    return $rows
}

# TABLE
proc convergence::failed {rows} {
    foreach row $rows {
        if {[lindex $row 5] in {MISSES unpaired}} { return 1 }
    }
    return 0
}

proc convergence::table {rows} {
    set pattern "%-28s %16s %16s %24s  %-14s %s"
    set lines [list [format $pattern figure "deck tolerances" "reltol 1e-4" difference rule verdict]]
    lappend lines [string repeat - [string length [lindex $lines 0]]]
    set judged 0
    set misses 0
    foreach row $rows {
        lappend lines [format $pattern {*}$row]
        set verdict [lindex $row 5]
        if {$verdict ne "not judged"} { incr judged }
        if {$verdict in {MISSES unpaired}} { incr misses }
    }
    lappend lines "[llength $rows] values, $judged judged, $misses missed"
    return [join $lines "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: convergence.tcl DECK_TOLERANCE_FOLDER TIGHT_TOLERANCE_FOLDER"
        exit 1
    }
    if {[catch {convergence::rows {*}$argv} rows]} {
        puts stderr "convergence: $rows"
        exit 1
    }
    puts [convergence::table $rows]
    exit [convergence::failed $rows]
}
