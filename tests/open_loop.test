package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts open_loop.tcl]
set case [file join [file dirname [info script]] cases open_loop_amp.spice]

test open_renames_driver_only {the CMFB output moves to cm_ctrl_ret, its load stays on cm_ctrl} -body {
    set text [exec tclsh $script open $case amp Xcm amp_open cm_ctrl]
    list [regexp {\.subckt amp_open VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN cm_ctrl cm_ctrl_ret\n} $text] \
        [regexp {Xcm VDD VSS OUTP OUTN VCM cm_ctrl_ret bias1 cmfb} $text] \
        [regexp {XM2 OUTP cm_ctrl VDD VDD} $text] \
        [regexp -all {\.subckt} $text]
} -result {1 1 1 1}

test lift_brings_breaks_out {the instance calls the opened copy with its breaks as ports} -body {
    set text [exec tclsh $script lift $case top top_open Xg1=amp_open:cm_ctrl]
    list [regexp {\.subckt top_open A B g1_cm_ctrl g1_cm_ctrl_ret\n} $text] \
        [regexp {Xg1 A B x y ib vcm r h e g1_cm_ctrl g1_cm_ctrl_ret amp_open} $text]
} -result {1 1}

test unknown_net_fails {a net the instance does not touch is an error} -body {
    catch {exec tclsh $script open $case amp Xcm amp_open nothere}
} -result 1

test unknown_instance_fails {a missing instance is an error} -body {
    catch {exec tclsh $script open $case amp Xnone amp_open cm_ctrl}
} -result 1

test missing_file_fails {a missing netlist is an error} -body {
    catch {exec tclsh $script open no_such_file.spice amp Xcm amp_open cm_ctrl}
} -result 1

cleanupTests
