package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ringdown.tcl]

set script [file join [file dirname [info script]] .. scripts ringdown.tcl]
set cases [file join [file dirname [info script]] cases]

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

# The low range's ring of tt sample 1, of either sign, on 2 ns steps, with a
# clock edge's fine time points just before the first trough. The second of
# two of them is raised to LIFT above the first, while the wave still falls.
proc split_trough {sign lift} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * 6.24e6}]
    set alpha [expr {$w0 / (2 * 4.67)}]
    set wd [expr {sqrt($w0 * $w0 - $alpha * $alpha)}]
    set trough [expr {(atan($wd / $alpha) + $pi) / $wd}]
    set times {}
    for {set t 0.0} {$t <= 1.2e-6} {set t [expr {$t + 2e-9}]} { lappend times $t }
    foreach shift {-0.3e-9 -0.2e-9 -0.1e-9 0.0} { lappend times [expr {$trough + $shift}] }
    set samples {}
    foreach t [lsort -real $times] {
        lappend samples [list $t [expr {-0.008 + $sign * 0.016 * exp(-$alpha * $t) * sin($wd * $t)}]]
    }
    set index [lsearch -real -index 0 $samples [expr {$trough - 0.2e-9}]]
    set value [expr {[lindex $samples $index-1 1] + $sign * $lift}]
    return [lreplace $samples $index $index [list [lindex $samples $index 0] $value]]
}

proc check_trough {sign lift} {
    lassign [ringdown::fit [split_trough $sign $lift]] f q
    list [expr {abs($f / 6.24e6 - 1) < 0.005}] [format %.1f $q]
}

# Seeded white noise on every sample.
proc noisy {samples sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set result {}
    foreach sample $samples {
        lassign $sample t v
        set gauss [expr {sqrt(-2 * log(1 - rand())) * cos(2 * $pi * rand())}]
        lappend result [list $t [expr {$v + $sigma * $gauss}]]
    }
    return $result
}

proc check_noisy {sign} {
    set samples {}
    foreach sample [ring 6.5e6 4.7 1.2e-6 1e-9] {
        lassign $sample t v
        lappend samples [list $t [expr {-0.008 + $sign * $v}]]
    }
    lassign [ringdown::fit [noisy $samples 60e-6 1]] f q
    list [expr {abs($f / 6.5e6 - 1) < 0.005}] [expr {abs($q - 4.7) < 0.1}]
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

test equal_samples_at_trough {two equal samples at the first trough, either sign} -body {
    list [check_trough 1 0.0] [check_trough -1 0.0]
} -result {{1 4.7} {1 4.7}}

test raised_sample_at_trough {the second of two samples at the first trough 2 nV high, either sign} -body {
    list [check_trough 1 2e-9] [check_trough -1 2e-9]
} -result {{1 4.7} {1 4.7}}

# 60 uV rms is 0.3 % of the ring's 20 mV, about 15 times the residual of a
# damped sine fitted to tt sample 1. Over seeds 1 to 20 f0 stayed within 0.07 %
# and Q within 4.69 to 4.71 in either sign.
test noisy_ring {seeded noise on every sample, either sign} -body {
    list [check_noisy 1] [check_noisy -1]
} -result {{1 1} {1 1}}

# A damped sine fitted to the same samples gives 6.240 MHz and Q = 4.67. The
# first five swings (8.05, 5.74, 4.09, 2.92, 2.08 mV) shrink by 1.40 a half
# period, which alone gives Q = 4.68. The band of 4.5 to 4.9 allows ratios
# from 1.38 to 1.42.
test low_range_sample_one {tt sample 1 of system_low, whose first trough split the old peak search} -body {
    set output [exec tclsh $script [file join $cases ringdown_low_sample1_trough.txt] 1650e-9 2850e-9]
    regexp -line {^ring_f0_mhz = (\S+)$} $output -> f0
    regexp -line {^ring_q = (\S+)$} $output -> q
    regexp -line {^ring_peaks = (\S+)$} $output -> peaks
    list [expr {abs($f0 / 6.240 - 1) < 0.005}] [expr {$q > 4.5 && $q < 4.9}] $peaks
} -result {1 1 12}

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
