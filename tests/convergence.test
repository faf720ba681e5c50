package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts convergence.tcl]

set script [file normalize [file join [file dirname [info script]] .. scripts convergence.tcl]]
set cases [file join [file dirname [info script]] cases convergence]
set deck [file join $cases deck]

# HELPERS
# The script's exit status and output for two folders.
proc compare {first second} {
    if {[catch {exec tclsh $::script $first $second 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# A copy of the deck case with one line of one log replaced, or with a line added.
proc variant {name log from to} {
    set folder [makeDirectory $name]
    foreach file {run.log post.log} {
        file copy -force [file join $::deck $file] [file join $folder $file]
    }
    set path [file join $folder $log]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$from eq ""} {
        append text "$to\n"
    } elseif {[string first "$from\n" $text] < 0} {
        error "no line $from in $path"
    } else {
        set text [string map [list "$from\n" "$to\n"] $text]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

proc verdicts {rows} {
    return [lsort -unique [lmap row $rows {lindex $row 5}]]
}

proc row {rows label} {
    foreach row $rows {
        if {[lindex $row 0] eq $label} { return $row }
    }
    error "no row $label"
}

# KNOWN ANSWERS
test within_holds {0.09 mV and 0.9 % either way hold, equal counts hold} -body {
    set rows [convergence::rows $deck [file join $cases within]]
    list [verdicts $rows] [lindex [compare $deck [file join $cases within]] 0]
} -result {{holds {not judged}} 0}

test beyond_misses {0.11 mV, 1.1 % and a count off by one each miss} -body {
    set rows [convergence::rows $deck [file join $cases beyond]]
    list [verdicts $rows] [llength [lsearch -all -index 5 $rows MISSES]] \
        [lindex [compare $deck [file join $cases beyond]] 0]
} -result {{MISSES {not judged}} 17 1}

test difference_signed {the difference is the tight run less the deck's, in percent of the deck's} -body {
    set rows [convergence::rows $deck [file join $cases within]]
    list [lindex [row $rows wake_ns] 3] [lindex [row $rows ring_q] 3] [lindex [row $rows {cm_offset_mv[2]}] 3]
} -result {{+8.1 (+0.900 %)} {-0.045 (-0.900 %)} -0.09}

test rules_by_name {each figure gets its rule from its name, others are printed unjudged} -body {
    lmap name {cm_error_mv cm_slope_mv_per_us hold_edges range_toggle_hold_first ring_f0_mhz cm_v1_v ring_peaks} {
        convergence::rule $name
    }
} -result {mv mv equal equal percent percent none}

# BOTH ORDERS
test within_both_orders {swapping the folders flips each difference and keeps each verdict} -body {
    set forward [convergence::rows $deck [file join $cases within]]
    set backward [convergence::rows [file join $cases within] $deck]
    list [verdicts $backward] [lindex [row $backward wake_ns] 3] [lindex [row $forward {cm_error_mv[1]}] 3] \
        [lindex [row $backward {cm_error_mv[1]}] 3]
} -result {{holds {not judged}} {-8.1 (-0.892 %)} +0.09 -0.09}

test beyond_both_orders {swapping the folders still misses every judged figure} -body {
    set rows [convergence::rows [file join $cases beyond] $deck]
    list [verdicts $rows] [llength [lsearch -all -index 5 $rows MISSES]]
} -result {{MISSES {not judged}} 17}

# ONE FIGURE AT A TIME
test mv_bound {one node 0.09 mV apart holds, 0.11 mV misses} -body {
    list [lindex [compare $deck [variant mv_near run.log "cm_offset_mv = 9.210" "cm_offset_mv = 9.300"]] 0] \
        [lindex [compare $deck [variant mv_far run.log "cm_offset_mv = 9.210" "cm_offset_mv = 9.320"]] 0]
} -result {0 1}

test percent_bound {a wake 0.9 % apart holds either way, 1.1 % misses either way} -body {
    lmap wake {908.1 891.9 909.9 890.1} {
        lindex [compare $deck [variant wake_$wake run.log "wake_ns = 900.0" "wake_ns = $wake"]] 0
    }
} -result {0 0 1 1}

test count_off_by_one {a count one edge apart misses} -body {
    list [lindex [compare $deck [variant hold_less run.log "hold_edges = 25" "hold_edges = 24"]] 0] \
        [lindex [compare $deck [variant ready_more run.log "ready_edges = 45" "ready_edges = 46"]] 0]
} -result {1 1}

test unjudged_passes {a figure under no rule is printed and fails nothing} -body {
    set folder [variant peaks post.log "ring_peaks = 12" "ring_peaks = 20"]
    lassign [compare $deck $folder] status output
    list $status [regexp {ring_peaks\s+12\s+20\s+\+8\s+none\s+not judged} $output]
} -result {0 1}

# UNEQUAL OR BROKEN FOLDERS
test repeated_name_fails {a name printed once more in one folder misses on its unpaired value} -body {
    set folder [variant repeated run.log "" "cm_error_mv = 0.1721"]
    set rows [convergence::rows $deck $folder]
    list [lindex [compare $deck $folder] 0] [lrange [row $rows {cm_error_mv[3]}] 1 end] \
        [lindex [compare $folder $deck] 0]
} -result {1 {- 0.1721 - {within 0.1 mV} unpaired} 1}

test missing_post_fails {a rerun whose post-processor wrote nothing misses its ring figures} -body {
    set folder [makeDirectory no_post]
    file copy -force [file join $deck run.log] [file join $folder run.log]
    lassign [compare $deck $folder] status output
    list $status [regexp {ring_q\s+5.000\s+-\s+-\s+within 1 %\s+unpaired} $output]
} -result {1 1}

test missing_folder_fails {a folder that is not there is an error} -body {
    lassign [compare $deck [file join $cases absent]] status output
    list $status [string match "convergence: no run.log or post.log in *" $output]
} -result {1 1}

test garbled_value_fails {a value that is no number is an error} -body {
    set folder [variant garbled post.log "ring_q = 5.000" "ring_q = 5.0.1"]
    list [lindex [compare $deck $folder] 0] [lindex [compare $folder $deck] 0]
} -result {1 1}

cleanupTests
