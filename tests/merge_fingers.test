package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]

set script [file join [file dirname [info script]] .. scripts merge_fingers.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_fingers_test.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc transistor_lines {text} {
    lmap line [split $text "\n"] { if {[string match X* $line] && [string match *fet* $line]} { set line } else { continue } }
}

set fingers {.subckt pair A B G VSS
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
C1 A VSS 1.5f
.ends pair}

test four_fingers {four fingers, two of them reversed, become one instance of m=4} -body {
    set merged [merge::netlist $fingers]
    list [transistor_lines $merged] [string match "*C1 A VSS 1.5f*" $merged] [string match "*.ends pair" $merged]
} -result {{{X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 m=4 mult=4}} 1 1}

test edge_finger_apart {a finger with its own junction areas stays apart, with its drain and source kept} -body {
    set text {.subckt edge A B G VSS
X1 A G B VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 B G A VSS sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
.ends edge}
    set lines [transistor_lines [merge::netlist $text]]
    list [llength $lines] [lsearch -inline $lines *m=2*] [lsearch -inline $lines X3*]
} -result {2 {X1 A G B VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5 m=2 mult=2} {X3 A G B VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5}}

test different_devices_apart {fingers that differ in gate, bulk, model, w or l are not merged} -body {
    set text {.subckt mixed A B G H VSS VDD
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 A H B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 A G B VDD sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=0.5
X6 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
.ends mixed}
    set lines [transistor_lines [merge::netlist $text]]
    list [llength $lines] [llength [lsearch -all $lines *m=*]]
} -result {6 0}

test groups_in_either_order {unequal groups give their own counts whichever comes first} -body {
    set one {.subckt order A B C G VSS
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 C G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
.ends order}
    set lines [split $one "\n"]
    set other [join [list [lindex $lines 0] [lindex $lines 4] {*}[lrange $lines 1 3] [lindex $lines 5]] "\n"]
    lmap text [list $one $other] {
        lsort [lmap line [transistor_lines [merge::netlist $text]] {
            list [lindex $line 0] [expr {[regexp { m=(\d+)} $line -> count] ? $count : 1}]
        }]
    }
} -result {{{X1 3} {X4 1}} {{X1 3} {X4 1}}}

test continuation_joined {a parameter on a continuation line belongs to its instance} -body {
    set text ".subckt cont A B G VSS\nX1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29\n+ as=0.29 ps=2.29 w=2 l=0.5\nX2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5\n.ends cont"
    transistor_lines [merge::netlist $text]
} -result {{X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 m=2 mult=2}}

test garbled_parameter_fails {a parameter that is not a number is an error} -body {
    catch {merge::netlist ".subckt bad A B G VSS\nX1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=two as=0.29 ps=2.29 w=2 l=0.5\n.ends bad"} message
    set message
} -match glob -result {not a number: pd=two*}

test multiplied_input_fails {an instance that already carries m is an error} -body {
    catch {merge::netlist ".subckt bad A B G VSS\nX1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 m=2\n.ends bad"}
} -result 1

test missing_geometry_fails {an instance with no junction perimeter is an error} -body {
    catch {merge::netlist ".subckt bad A B G VSS\nX1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 w=2 l=0.5\n.ends bad"} message
    set message
} -match glob -result {no pd=*}

test missing_file_fails {a netlist that does not exist is an error} -body {
    list [catch {exec tclsh $script [file join $scratch none.spice] [file join $scratch out.spice]} message] [string match "*cannot read*" $message]
} -result {1 1}

test empty_file_fails {a file with no subcircuit is an error, and writes nothing} -body {
    set source [makeFile "* nothing\n" empty.spice]
    set target [file join $scratch empty_out.spice]
    list [catch {exec tclsh $script $source $target}] [file exists $target]
} -result {1 0}

test file_written {the merged file names its generator and holds the subcircuit} -body {
    set source [makeFile $fingers pair.spice]
    set target [file join $scratch pair_out.spice]
    exec tclsh $script $source $target
    set handle [open $target]
    set text [read $handle]
    close $handle
    file delete $target
    list [string match "* Generated by scripts/merge_fingers.tcl*" $text] [llength [transistor_lines $text]]
} -result {1 1}

cleanupTests
file delete -force $scratch
