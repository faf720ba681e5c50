#!/usr/bin/env tclsh
# Centre frequency and Q of the biquad's ring-down after an input step.
# The file holds time and the differential output; the fit reads the window
# given on the command line, which starts at the input step.
# Q comes from a straight-line fit of the log of the peak amplitudes against
# time: the envelope decays as exp(-alpha t) with alpha = w0 / (2 Q).

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval ringdown {}

# READ
proc ringdown::read_wave {path {from -1e99} {to 1e99}} {
    set samples {}
    foreach row [wrdata::read_rows $path 2] {
        lassign $row time
        if {$time >= $from && $time <= $to} { lappend samples $row }
    }
    if {[llength $samples] < 50} { error "$path: fewer than 50 samples" }
    return $samples
}

# PEAKS
# Alternating maxima and minima of the ringing, each refined by a parabola
# through the three samples around it.
proc ringdown::extremes {samples} {
    set found {}
    set count [llength $samples]
    for {set i 1} {$i < $count - 1} {incr i} {
        lassign [lindex $samples [expr {$i - 1}]] t0 v0
        lassign [lindex $samples $i] t1 v1
        lassign [lindex $samples [expr {$i + 1}]] t2 v2
        set sign 0
        if {$v1 > $v0 && $v1 >= $v2} { set sign 1 }
        if {$v1 < $v0 && $v1 <= $v2} { set sign -1 }
        if {!$sign} { continue }
        if {[llength $found] && [lindex $found end 2] == $sign} {
            # a ripple on one flank: keep the larger of the two
            if {$sign * $v1 <= $sign * [lindex $found end 1]} { continue }
            set found [lrange $found 0 end-1]
        }
        set curve [expr {$v0 - 2 * $v1 + $v2}]
        set shift [expr {$curve != 0 ? 0.5 * ($v0 - $v2) / $curve : 0}]
        set step [expr {($t2 - $t0) / 2}]
        set peak [expr {$v1 - 0.25 * ($v0 - $v2) * $shift}]
        lappend found [list [expr {$t1 + $shift * $step}] $peak $sign]
    }
    return $found
}

# Half-cycle amplitudes from neighbouring extremes, which cancels any offset
# of the settled output. The list starts at the largest swing.
proc ringdown::swings {samples} {
    set peaks [extremes $samples]
    set swings {}
    for {set i 0} {$i < [llength $peaks] - 1} {incr i} {
        lassign [lindex $peaks $i] ta va
        lassign [lindex $peaks [expr {$i + 1}]] tb vb
        lappend swings [list [expr {($ta + $tb) / 2}] [expr {abs($va - $vb) / 2}]]
    }
    set largest 0
    for {set i 1} {$i < [llength $swings]} {incr i} {
        if {[lindex $swings $i 1] > [lindex $swings $largest 1]} { set largest $i }
    }
    return [lrange $swings $largest end]
}

# FIT
proc ringdown::fit {samples} {
    set peaks [swings $samples]
    if {[llength $peaks] < 4} { error "fewer than four peaks: no ringing" }
    set first [lindex $peaks 0 1]
    set used {}
    foreach peak $peaks {
        if {[lindex $peak 1] < 0.02 * $first} { break }
        lappend used $peak
    }
    set n [llength $used]
    if {$n < 4} { error "the ringing dies within [expr {$n - 1}] half periods" }

    set st 0.0; set sy 0.0; set stt 0.0; set sty 0.0
    foreach peak $used {
        lassign $peak t a
        set y [expr {log($a)}]
        set st [expr {$st + $t}]
        set sy [expr {$sy + $y}]
        set stt [expr {$stt + $t * $t}]
        set sty [expr {$sty + $t * $y}]
    }
    set alpha [expr {-($n * $sty - $st * $sy) / ($n * $stt - $st * $st)}]
    if {$alpha <= 0} { error "the ringing does not decay" }
    set half [expr {([lindex $used end 0] - [lindex $used 0 0]) / ($n - 1)}]
    set pi [expr {acos(-1)}]
    set damped [expr {$pi / $half}]
    set w0 [expr {sqrt($damped * $damped + $alpha * $alpha)}]
    return [list [expr {$w0 / (2 * $pi)}] [expr {$w0 / (2 * $alpha)}] $n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: ringdown.tcl FILE FROM TO"
        exit 1
    }
    lassign $argv path from to
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        lassign [ringdown::fit [ringdown::read_wave $path $from $to]] f0 q peaks
        puts [format "ring_f0_mhz = %.4f" [expr {$f0 / 1e6}]]
        puts [format "ring_q = %.3f" $q]
        puts "ring_peaks = $peaks"
    } message]} {
        puts stderr "ringdown: $message"
        exit 1
    }
}
