set flow build/sequencer/flow
set final $flow/results/sky130hd/sequencer/base/6_final
set drc_report $flow/reports/sky130hd/sequencer/base/5_route_drc.rpt
set route_log $flow/logs/sky130hd/sequencer/base/5_2_route.log

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

foreach path [list $final.odb $final.spef $drc_report $route_log] {
    if {![file isfile $path]} {
        fail "$path is missing; make netlists runs the flow"
    }
}

# CORNERS
# The same Liberty as the flow's, one corner a session.
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set config [read_text flow/config.mk]
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slack {}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export $key = \\\$\\(SEQUENCER_LIB\\)/(\\S+)\$" $config -> liberty]} {
        fail "flow/config.mk sets no single $key"
    }
    set ::env(SEQUENCER_ODB) $final.odb
    set ::env(SEQUENCER_SPEF) $final.spef
    set ::env(SEQUENCER_SDC) flow/sequencer.sdc
    set ::env(SEQUENCER_LIBERTY) $libraries/$liberty
    if {[catch {exec openroad -exit -no_init -no_splash benches/sequencer_sta.tcl 2>@1} output]} {
        fail "OpenROAD failed at the $corner corner:\n$output"
    }
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (\\S+)\$" $output -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no $check slack at the $corner corner:\n$output"
        }
        lappend slack $corner $value
    }
}

# ROUTING
# The report lists what the last pass of the detailed router left, and the log counts it.
set violations [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $route_log]]
if {![llength $counts]} {
    fail "$route_log gives no count of violations"
}
if {[lindex $counts end] != $violations} {
    fail "$drc_report lists $violations violations and $route_log [lindex $counts end]"
}

foreach {corner value} $slack {
    puts [format "slack_%s_ns = %.3f" $corner $value]
}
puts "route_violations = $violations"
