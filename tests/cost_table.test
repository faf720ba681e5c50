package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts cost_table.tcl]

set script [file join [file dirname [info script]] .. scripts cost_table.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cost_table_test.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A run folder whose command file is written at $start and its last file at $end.
proc run_folder {top path start end} {
    set folder [file join $top {*}[split $path /]]
    file mkdir $folder
    set command [file join $folder run.log.cmd]
    set last [file join $folder run.log]
    close [open $command w]
    close [open $last w]
    file mtime $command $start
    file mtime $last $end
}

set t0 1700000000

test known_sum {runs of 100, 40 and 7 s in two benches} -body {
    set top [makeDirectory known]
    run_folder $top spec/slow/tt $t0 [expr {$t0 + 100}]
    run_folder $top spec/slow/slow_cold $t0 [expr {$t0 + 40}]
    run_folder $top spec/quick/tt $t0 [expr {$t0 + 7}]
    lassign [cost::table [list basetile $top] 8] text total
    list $total [regexp {spec/slow\n     - 2\n     - 100\n     - tt\n     - 140} $text] \
        [regexp {spec/quick\n     - 1\n     - 7\n     - tt\n     - 7} $text]
} -result {147 1 1}

test slowest_either_order {the slowest run is found whichever folder comes first} -body {
    set top [makeDirectory order]
    run_folder $top spec/bench/a_first $t0 [expr {$t0 + 9}]
    run_folder $top spec/bench/b_second $t0 [expr {$t0 + 30}]
    run_folder $top spec/other/a_first $t0 [expr {$t0 + 30}]
    run_folder $top spec/other/b_second $t0 [expr {$t0 + 9}]
    lassign [cost::table [list basetile $top] 8] text total
    list [regexp {spec/bench\n     - 2\n     - 30\n     - b_second} $text] [regexp {spec/other\n     - 2\n     - 30\n     - a_first} $text]
} -result {1 1}

test page_total {the page gives the total in CPU-minutes and the core count} -body {
    set top [makeDirectory page]
    run_folder $top spec/bench/tt $t0 [expr {$t0 + 90}]
    set output [exec tclsh $script 2 basetile $top]
    list [string match "*1.5 CPU-minutes*" $output] [string match "*2 cores*" $output]
} -result {1 1}

test missing_folder_fails {a sign-off folder that does not exist is an error} -body {
    list [catch {exec tclsh $script 8 basetile [file join $scratch nothing]} message] [string match "*no sign-off folder*" $message]
} -result {1 1}

test empty_folder_fails {a folder with no run folders is an error} -body {
    set top [makeDirectory empty]
    list [catch {exec tclsh $script 8 basetile $top} message] [string match "*no run folders*" $message]
} -result {1 1}

test bad_core_count_fails {a garbled core count is an error} -body {
    set top [makeDirectory cores]
    run_folder $top spec/bench/tt $t0 [expr {$t0 + 1}]
    catch {exec tclsh $script eight basetile $top}
} -result 1

test fault_wrapper_not_counted {a fault's folder that holds its own runs adds only those runs} -body {
    set top [makeDirectory wrapper]
    run_folder $top faults/slip $t0 [expr {$t0 + 50}]
    run_folder $top faults/slip/run/spec/bench/tt $t0 [expr {$t0 + 30}]
    run_folder $top faults/slip/run/spec/bench/slow_cold $t0 [expr {$t0 + 40}]
    lassign [cost::table [list basetile $top] 8] text total
    list $total [regexp {faults/slip/run/spec/bench\n     - 2\n     - 40\n     - slow_cold\n     - 70} $text] [string match "*   \* - faults\n*" $text]
} -result {70 1 0}

test top_level_run_named {a run folder directly below the configuration's folder is listed by its name} -body {
    set top [makeDirectory toplevel]
    run_folder $top drc $t0 [expr {$t0 + 14}]
    lassign [cost::table [list ota $top] 8] text total
    list $total [regexp {   \* - drc\n     - 1\n     - 14\n     - drc\n     - 14} $text]
} -result {14 1}

cleanupTests
file delete -force $scratch
