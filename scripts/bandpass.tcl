#!/usr/bin/env tclsh
# Centre frequency, Q and code steps of the biquad from the responses that biquad_ac wrote.
# Each file bp_<range>_<code>.txt holds frequency, real and imaginary parts of the
# differential output over the differential input.

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval bandpass {}

# READ
proc bandpass::read_response {path} {
    set points {}
    foreach row [wrdata::read_rows $path 3] {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} { error "$path: zero response at $frequency Hz" }
        lappend points [list $frequency $magnitude]
    }
    if {[llength $points] < 5} { error "$path: fewer than five points" }
    return $points
}

# FIT
# The -3 dB points of a second-order band-pass satisfy f1 * f2 = f0^2 and
# f2 - f1 = f0 / Q, which holds however coarse the sweep is near the peak.
proc bandpass::centre {points} {
    set peak 0
    set top -1
    set index 0
    foreach point $points {
        if {[lindex $point 1] > $peak} {
            set peak [lindex $point 1]
            set top $index
        }
        incr index
    }
    if {$top <= 0 || $top >= [llength $points] - 1} { error "the peak lies at the edge of the sweep" }
    set level [expr {log($peak / sqrt(2))}]
    set logs {}
    foreach point $points { lappend logs [list [lindex $point 0] [expr {log([lindex $point 1])}]] }
    set points $logs

    set low {}
    for {set i $top} {$i > 0} {incr i -1} {
        lassign [lindex $points $i] fa ma
        lassign [lindex $points [expr {$i - 1}]] fb mb
        if {$mb < $level} {
            set low [expr {exp(log($fb) + ($level - $mb) / ($ma - $mb) * (log($fa) - log($fb)))}]
            break
        }
    }
    set high {}
    for {set i $top} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] fa ma
        lassign [lindex $points [expr {$i + 1}]] fb mb
        if {$mb < $level} {
            set high [expr {exp(log($fa) + ($ma - $level) / ($ma - $mb) * (log($fb) - log($fa)))}]
            break
        }
    }
    if {$low eq {} || $high eq {}} { error "the -3 dB points lie outside the sweep" }
    set f0 [expr {sqrt($low * $high)}]
    return [list $f0 [expr {$f0 / ($high - $low)}] $peak]
}

# MAIN
proc bandpass::main {folder} {
    set ranges {}
    foreach path [glob -nocomplain -directory $folder bp_*_*.txt] {
        if {[regexp {^bp_([a-z]+)_([0-9]+)\.txt$} [file tail $path] -> range code]} {
            dict set ranges $range [scan $code %d] $path
        }
    }
    if {![dict size $ranges]} { error "no band-pass responses in $folder" }

    dict for {range codes} $ranges {
        for {set code 0} {$code < 32} {incr code} {
            if {![dict exists $codes $code]} { error "$range range: no response for code $code" }
            lassign [centre [read_response [dict get $codes $code]]] f0($code) q($code) gain
            puts [format "%s_f0_code%02d_mhz = %.4f" $range $code [expr {$f0($code) / 1e6}]]
            puts [format "%s_q_code%02d = %.3f" $range $code $q($code)]
            puts [format "%s_gain_code%02d_db = %.2f" $range $code [expr {20 * log10($gain)}]]
        }
        puts [format "%s_f0_top_mhz = %.4f" $range [expr {$f0(0) / 1e6}]]
        puts [format "%s_f0_bottom_mhz = %.4f" $range [expr {$f0(31) / 1e6}]]
        puts [format "%s_q_top = %.3f" $range $q(0)]
        puts [format "%s_q_bottom = %.3f" $range $q(31)]
        for {set code 0} {$code < 31} {incr code} {
            set next [expr {$code + 1}]
            puts [format "%s_step_pct = %.3f" $range [expr {100 * ($f0($code) - $f0($next)) / $f0($next)}]]
        }
    }
}

if {[info script] eq $::argv0} {
    set folder [wrdata::run_folder $argv]
    if {[catch {bandpass::main $folder} message]} {
        puts stderr "bandpass: $message"
        exit 1
    }
}
