#!/usr/bin/env tclsh
# Centre frequency and Q of the biquad's ring-down after an input step.
# The file holds time and the differential output; the fit reads the window
# given on the command line, which starts at the input step.
# Q comes from a weighted straight-line fit of the log of the swings against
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
# An extreme is a sample that no other sample within a quarter period exceeds,
# so equal neighbours, glitches at the clock edges and noise cannot split one
# half cycle into several. Of equal samples the first is taken.
proc ringdown::extremes {samples half} {
    set times {}
    set values {}
    foreach sample $samples {
        lassign $sample time value
        lappend times $time
        lappend values $value
    }
    set reach [expr {$half / 2}]
    set count [llength $samples]
    set found {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set time [lindex $times $i]
        set value [lindex $values $i]
        set high 1
        set low 1
        for {set j [expr {$i - 1}]} {$j >= 0 && ($high || $low)} {incr j -1} {
            if {$time - [lindex $times $j] > $reach} { break }
            set other [lindex $values $j]
            if {$other >= $value} { set high 0 }
            if {$other <= $value} { set low 0 }
        }
        for {set j [expr {$i + 1}]} {$j < $count && ($high || $low)} {incr j} {
            if {[lindex $times $j] - $time > $reach} { break }
            set other [lindex $values $j]
            if {$other > $value} { set high 0 }
            if {$other < $value} { set low 0 }
        }
        set sign [expr {$high - $low}]
        if {!$sign} { continue }
        if {[llength $found] && [lindex $found end 2] == $sign} {
            # a ripple on one flank: keep the larger of the two
            if {$sign * $value <= $sign * [lindex $found end 3]} { continue }
            set found [lrange $found 0 end-1]
        }
        lassign [vertex $times $values $i $sign [expr {$reach / 2}]] top peak
        lappend found [list $top $peak $sign $value]
    }
    return $found
}

# Least-squares parabola through the samples within WIDTH of an extreme. It
# averages noise and needs no even time step, which ngspice's output lacks.
# The sample itself stands where the fit has no vertex of the right sense in reach.
proc ringdown::vertex {times values index sign width} {
    set centre [lindex $times $index]
    set value [lindex $values $index]
    set first $index
    while {$first > 0 && $centre - [lindex $times $first-1] <= $width} { incr first -1 }
    set last $index
    while {$last < [llength $times] - 1 && [lindex $times $last+1] - $centre <= $width} { incr last }
    lassign {0 0 0 0 0 0 0 0} s0 s1 s2 s3 s4 y0 y1 y2
    foreach time [lrange $times $first $last] other [lrange $values $first $last] {
        set x [expr {($time - $centre) / $width}]
        set y [expr {$other - $value}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x * $x}]
        set s3 [expr {$s3 + $x * $x * $x}]
        set s4 [expr {$s4 + $x * $x * $x * $x}]
        set y0 [expr {$y0 + $y}]
        set y1 [expr {$y1 + $x * $y}]
        set y2 [expr {$y2 + $x * $x * $y}]
    }
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s2 * $s3) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {$s0 < 3 || $det == 0} { return [list $centre $value] }
    set c0 [expr {($y0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($y1 * $s4 - $y2 * $s3) + $s2 * ($y1 * $s3 - $y2 * $s2)) / $det}]
    set c1 [expr {($s0 * ($y1 * $s4 - $y2 * $s3) - $y0 * ($s1 * $s4 - $s2 * $s3) + $s2 * ($s1 * $y2 - $s2 * $y1)) / $det}]
    set c2 [expr {($s0 * ($s2 * $y2 - $s3 * $y1) - $s1 * ($s1 * $y2 - $s2 * $y1) + $y0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    if {$sign * $c2 >= 0} { return [list $centre $value] }
    set shift [expr {-$c1 / (2 * $c2)}]
    if {abs($shift) > 1} { return [list $centre $value] }
    return [list [expr {$centre + $shift * $width}] [expr {$value + $c0 - $c1 * $c1 / (4 * $c2)}]]
}

# Half-cycle amplitudes from neighbouring extremes, which cancels any offset
# of the settled output. The list starts at the largest swing.
proc ringdown::swings {samples half} {
    set peaks [extremes $samples $half]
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
# Slope of a weighted straight-line fit through points {x y weight}.
proc ringdown::slope {points} {
    lassign {0 0 0 0 0} sw sx sy sxx sxy
    foreach point $points {
        lassign $point x y weight
        set sw [expr {$sw + $weight}]
        set sx [expr {$sx + $weight * $x}]
        set sy [expr {$sy + $weight * $y}]
        set sxx [expr {$sxx + $weight * $x * $x}]
        set sxy [expr {$sxy + $weight * $x * $y}]
    }
    return [expr {($sw * $sxy - $sx * $sy) / ($sw * $sxx - $sx * $sx)}]
}

# Half period and decay rate from the swings. Each swing is weighted by its
# square, because noise moves the time and the log of a small swing the most.
proc ringdown::decay {used} {
    set times {}
    set logs {}
    set index 0
    foreach swing $used {
        lassign $swing time amplitude
        set weight [expr {$amplitude * $amplitude}]
        lappend times [list $index $time $weight]
        lappend logs [list $time [expr {log($amplitude)}] $weight]
        incr index
    }
    return [list [slope $times] [expr {-[slope $logs]}]]
}

# The half period is first taken between the largest and the smallest sample,
# which after a step are neighbouring extremes, then again from the swings that
# this finds, so a poor first guess only sets the reach of the first pass.
proc ringdown::fit {samples} {
    set high [lindex [lsort -real -index 1 $samples] end]
    set low [lindex [lsort -real -index 1 $samples] 0]
    set half [expr {abs([lindex $high 0] - [lindex $low 0])}]
    if {$half <= 0} { error "fewer than four peaks: no ringing" }
    foreach pass {first second} {
        set peaks [swings $samples $half]
        set used {}
        foreach peak $peaks {
            if {[lindex $peak 1] < 0.02 * [lindex $peaks 0 1]} { break }
            lappend used $peak
        }
        set n [llength $used]
        if {$n < 2} { break }
        lassign [decay $used] half alpha
    }
    if {[llength $peaks] < 4} { error "fewer than four peaks: no ringing" }
    if {$n < 4} { error "the ringing dies within [expr {$n - 1}] half periods" }
    if {$alpha <= 0} { error "the ringing does not decay" }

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
