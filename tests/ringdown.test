package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ringdown.tcl]

set script [file join [file dirname [info script]] .. scripts ringdown.tcl]

# Step response of a band-pass: offset + A exp(-alpha t) sin(wd t), alpha = w0 / (2 Q).
proc ring {f0 q span step {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * $f0}]
    set alpha [expr {$w0 / (2 * $q)}]
    set wd [expr {sqrt($w0 * $w0 - $alpha * $alpha)}]
    set samples {}
    for {set t 0.0} {$t <= $span} {set t [expr {$t + $step}]} {
        lappend samples [list $t [expr {$offset + 0.02 * exp(-$alpha * $t) * sin($wd * $t)}]]
    }
    return $samples
}

proc check {f0 q span step {offset 0.0}} {
    lassign [ringdown::fit [ring $f0 $q $span $step $offset]] f q_found
    list [expr {abs($f / $f0 - 1) < 0.005}] [format %.1f $q_found]
}

test high_range {25 MHz, Q = 5, sampled every 0.2 ns} -body {
    check 25e6 5 400e-9 0.2e-9
} -result {1 5.0}

test low_range_offset {6 MHz, Q = 3.5, on a 10 mV offset} -body {
    check 6e6 3.5 1.5e-6 1e-9 0.01
} -result {1 3.5}

test high_q {16 MHz, Q = 6.5} -body {
    check 16e6 6.5 800e-9 0.2e-9
} -result {1 6.5}

test small_bump_before_ring {a small glitch at the step does not enter the fit} -body {
    set samples [list {0.0 0.0} {0.1e-9 0.0001} {0.2e-9 0.00005}]
    foreach sample [ring 25e6 5 400e-9 0.2e-9] {
        lappend samples [list [expr {[lindex $sample 0] + 0.3e-9}] [lindex $sample 1]]
    }
    lassign [ringdown::fit $samples] f q
    format %.1f $q
} -result 5.0

test no_ringing_fails {a plain exponential settle is an error} -body {
    set samples {}
    for {set i 0} {$i < 500} {incr i} { lappend samples [list [expr {$i * 1e-9}] [expr {exp(-$i / 50.0)}]] }
    catch {ringdown::fit $samples}
} -result 1

test file_and_figures {the command reads its window from a file and prints ring_q} -body {
    set handle [open [makeFile {} ring.txt] w]
    for {set t 0.0} {$t < 100e-9} {set t [expr {$t + 1e-9}]} { puts $handle "$t 0.3" }
    foreach sample [ring 20e6 4 400e-9 0.2e-9] { puts $handle "[expr {[lindex $sample 0] + 100e-9}] [lindex $sample 1]" }
    close $handle
    set output [exec tclsh $script [file join [temporaryDirectory] ring.txt] 100e-9 500e-9]
    regexp -line {^ring_q = (\S+)$} $output -> q
    format %.1f $q
} -result 4.0

test garbled_fails {a garbled file is an error} -body {
    set handle [open [makeFile {} bad.txt] w]
    puts $handle "0 0.1\n1e-9 x"
    close $handle
    catch {exec tclsh $script [file join [temporaryDirectory] bad.txt] 0 1}
} -result 1

test missing_fails {a missing file is an error} -body {
    catch {exec tclsh $script [file join [temporaryDirectory] none.txt] 0 1}
} -result 1

cleanupTests
