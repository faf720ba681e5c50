package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script $root/scripts/gates_to_spice.tcl
set cases $root/tests/cases
set work [file join /tmp gates_to_spice_test_[pid]]
file mkdir $work

# HELPERS
# Runs the converter and returns its exit status and its message.
proc convert {input {output {}}} {
    global script work
    if {$output eq {}} {
        set output $work/out.spice
    }
    file delete -force $output
    set status [catch {exec tclsh $script $input $output 2>@1} message]
    return [list $status $message]
}

proc netlist_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne {} && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# EXPECTED RESULT
test small-netlist {pins in kit order, assigns, a constant pin and a tied output} -body {
    lassign [convert $cases/gates_small.v $work/small.spice] status message
    list $status [expr {[netlist_lines $work/small.spice] eq [netlist_lines $cases/gates_small.spice]}]
} -result {0 1}

test no-cell-copied {the output instantiates kit cells and defines none of them} -body {
    convert $cases/gates_small.v $work/small.spice
    llength [lsearch -all -regexp [netlist_lines $work/small.spice] {(?i)^\.subckt sky130}]
} -result 0

# INPUTS THAT MUST FAIL
test garbled {a missing comma fails with the line number} -body {
    lassign [convert $cases/gates_garbled.v] status message
    list $status [string match "*line 6*expected*" $message] [file exists $work/out.spice]
} -result {1 1 0}

test unknown-cell {a cell the kit does not have fails} -body {
    lassign [convert $cases/gates_unknown_cell.v] status message
    list $status [string match "*unknown cell sky130_fd_sc_hd__inv_7*" $message] [file exists $work/out.spice]
} -result {1 1 0}

test unknown-pin {a pin the cell does not have fails} -body {
    lassign [convert $cases/gates_unknown_pin.v] status message
    list $status [string match "*has no pin Z*" $message]
} -result {1 1}

test floating-input {an unconnected input pin fails} -body {
    lassign [convert $cases/gates_floating_input.v] status message
    list $status [string match "*input B of gate is not connected*" $message]
} -result {1 1}

test missing-input {a missing netlist fails} -body {
    lassign [convert $cases/no_such_netlist.v] status message
    list $status [string match "*cannot read*" $message]
} -result {1 1}

test missing-kit {a kit without cell netlists fails} -body {
    set status [catch {exec tclsh $script -kit $work/nokit $cases/gates_small.v $work/out.spice 2>@1} message]
    list $status [string match "*cannot read*nokit*" $message]
} -result {1 1}

# SUMMARY
file delete -force $work
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
