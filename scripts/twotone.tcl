#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wrdata.tcl]

namespace eval twotone {}

# READ
proc twotone::read_wave {path t_start t_stop} {
    set rows [wrdata::read_rows $path 2]
    if {[llength $rows] < 4} { error "$path: fewer than four samples" }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$t_start < $first || $t_stop > $last} {
        error "$path: window $t_start to $t_stop lies outside the data ($first to $last)"
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} { error "$path: time does not increase at [lindex $row 0]" }
        set previous [lindex $row 0]
    }
    return $rows
}

# RESAMPLING
# Cubic through the four samples around each time of an even grid. Trapezoids
# over ngspice's uneven steps were tried first and moved a -70 dBc product by
# up to 0.5 dB at steps of 0.2 to 0.8 ns, where the cubic's error stays far below.
proc twotone::resample {rows times} {
    set last [expr {[llength $rows] - 1}]
    set index 0
    set values {}
    foreach time $times {
        while {$index < $last - 1 && [lindex $rows $index+1 0] <= $time} { incr index }
        set first [expr {min(max($index - 1, 0), $last - 3)}]
        set stencil [lrange $rows $first $first+3]
        set value 0.0
        foreach row $stencil {
            lassign $row node sample
            set basis 1.0
            foreach other $stencil {
                set other_node [lindex $other 0]
                if {$other_node != $node} { set basis [expr {$basis * ($time - $other_node) / ($node - $other_node)}] }
            }
            set value [expr {$value + $basis * $sample}]
        }
        lappend values $value
    }
    return $values
}

# AMPLITUDES
# A Hann window keeps the negative-frequency images and any offset out of the
# products. From a rectangular window they leak in at about -45 dBc whenever f0 is
# off the grid of the window. The Hann kernel is zero at every whole bin past the
# first, so tones and products two or more bins apart stay apart.
proc twotone::amplitudes {path f1 f2 t_start t_stop} {
    foreach number [list $f1 $f2 $t_start $t_stop] {
        if {![string is double -strict $number]} { error "not a number: $number" }
    }
    if {$f1 <= 0 || $f1 >= $f2} { error "the tones must satisfy 0 < f1 < f2 (f1 = $f1, f2 = $f2)" }
    if {$t_stop <= $t_start} { error "empty window: $t_start to $t_stop" }
    set span [expr {$t_stop - $t_start}]
    if {($f2 - $f1) * $span < 2} { error "the window must span at least two periods of the tone spacing" }
    set im3_low [expr {2 * $f1 - $f2}]
    set im3_high [expr {2 * $f2 - $f1}]
    if {$im3_low <= 0} { error "the lower product 2 f1 - f2 is not above zero" }

    set rows [read_wave $path $t_start $t_stop]
    set longest 0.0
    set inside 0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne "" && $time > $t_start && $previous < $t_stop} {
            set longest [expr {max($longest, $time - $previous)}]
        }
        if {$time >= $t_start && $time <= $t_stop} { incr inside }
        set previous $time
    }
    set per_period [expr {1.0 / ($im3_high * $longest)}]
    if {$per_period < 19.5} {
        error "$path: [format %.1f $per_period] samples per period of the upper product at the longest step, fewer than 20"
    }

    set count [expr {max($inside, 64)}]
    set step [expr {$span / $count}]
    set times {}
    for {set k 0} {$k < $count} {incr k} { lappend times [expr {$t_start + $k * $step}] }
    set values [resample $rows $times]

    set pi [expr {acos(-1)}]
    set frequencies [list $f1 $f2 $im3_low $im3_high]
    set sum_window 0.0
    set real {0.0 0.0 0.0 0.0}
    set imaginary {0.0 0.0 0.0 0.0}
    set k 0
    foreach time $times value $values {
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $k / $count)}]
        set sum_window [expr {$sum_window + $weight}]
        set real [lmap sum $real frequency $frequencies { expr {$sum + $value * $weight * cos(2 * $pi * $frequency * $time)} }]
        set imaginary [lmap sum $imaginary frequency $frequencies { expr {$sum - $value * $weight * sin(2 * $pi * $frequency * $time)} }]
        incr k
    }

    set result {}
    foreach key {tone_low tone_high im3_low im3_high} x $real y $imaginary {
        dict set result $key [expr {2 * hypot($x, $y) / $sum_window}]
    }
    return $result
}

# Each product in dB against the mean of the two tone amplitudes (dBc), lower
# product first. A product below the tones reads negative.
proc twotone::im3_dbc {amplitudes} {
    set tone [expr {([dict get $amplitudes tone_low] + [dict get $amplitudes tone_high]) / 2}]
    if {$tone <= 0} { error "no tone in the window" }
    set result {}
    foreach key {im3_low im3_high} {
        set product [dict get $amplitudes $key]
        if {$product <= 0} { error "$key is exactly zero" }
        lappend result [expr {20 * log10($product / $tone)}]
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 5} {
        puts stderr "usage: twotone.tcl FILE F1 F2 T_START T_STOP"
        exit 1
    }
    lassign $argv path f1 f2 t_start t_stop
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        set amplitudes [twotone::amplitudes $path $f1 $f2 $t_start $t_stop]
        set dbc [twotone::im3_dbc $amplitudes]
        foreach value $dbc { puts [format "im3_dbc = %.2f" $value] }
        foreach key {tone_low tone_high} { puts [format "tone_mv = %.4f" [expr {1e3 * [dict get $amplitudes $key]}]] }
    } message]} {
        puts stderr "twotone: $message"
        exit 1
    }
}
