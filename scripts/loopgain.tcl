#!/usr/bin/env tclsh
# Phase margin of every loop gain that a stability bench wrote with wrdata.
# A file loop_<figure>__<label>.txt must cross 0 dB and prints "<figure> = <margin>";
# a file loopinfo__<label>.txt is a loop that may stay below 0 dB and prints its peak only.

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval loopgain {}

# READ
proc loopgain::read_response {path} {
    set points [wrdata::read_rows $path 3]
    if {[llength $points] < 3} { error "$path: fewer than three points" }
    return $points
}

# MARGIN
# Returns {peak_db crossings margin_deg crossing_hz encirclements}. T is the return
# ratio of a negative-feedback loop, so its phase starts near 0 at low frequency.
# A return ratio that starts in phase and above unity belongs to an open loop
# with one right-half-plane pole (a CM path that runs away while its control is
# cut), and its closed loop is stable only if the Nyquist plot circles -1 once
# counter-clockwise. Any other count is an unstable closed loop, whatever the
# phase at the 0 dB crossing reads.
proc loopgain::margin {points} {
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set previous {}
    set previous_turn {}
    set turn 0.0
    set peak -1e9
    set crossings 0
    set margin {}
    set crossing_hz {}
    set open_rhp 0
    foreach point $points {
        lassign $point frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} { error "zero loop gain at $frequency Hz" }
        set db [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous_phase eq {}} {
            if {abs($phase) > 90} {
                if {$magnitude <= 1} {
                    error "loop gain returns in phase below unity at [format %g $frequency] Hz: positive feedback"
                }
                set open_rhp 1
            }
        } else {
            while {$phase - $previous_phase > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous_phase < -180} { set phase [expr {$phase + 360}] }
        }

        # angle of 1 + T, unwrapped along the sweep
        set angle [expr {atan2($im, 1 + $re) * 180 / $pi}]
        if {$previous_turn ne {}} {
            set step [expr {$angle - $previous_turn}]
            while {$step > 180} { set step [expr {$step - 360}] }
            while {$step < -180} { set step [expr {$step + 360}] }
            set turn [expr {$turn + $step}]
        }
        set previous_turn $angle

        set peak [expr {max($peak, $db)}]
        if {$previous ne {}} {
            lassign $previous f0 db0 phase0
            if {$db0 >= 0 && $db < 0} {
                set share [expr {$db0 / ($db0 - $db)}]
                set at [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set phase_at [expr {$phase0 + $share * ($phase - $phase0)}]
                set wrapped [expr {fmod($phase_at + 540.0, 360.0) - 180}]
                set this [expr {180 - abs($wrapped)}]
                if {!$open_rhp} { set this [expr {180 - abs($phase_at)}] }
                incr crossings
                if {$margin eq {} || $this < $margin} {
                    set margin $this
                    set crossing_hz $at
                }
            }
        }
        set previous [list $frequency $db $phase]
        set previous_phase $phase
    }

    # The negative frequencies mirror the positive ones, so the whole contour
    # turns twice as far as the sweep.
    set encirclements [expr {round($turn / 180.0)}]
    if {$open_rhp && $encirclements != 1} {
        error "loop gain returns in phase at low frequency and circles -1 $encirclements times counter-clockwise: the closed loop is unstable"
    }
    return [list $peak $crossings $margin $crossing_hz $encirclements $open_rhp]
}

# MAIN
proc loopgain::main {folder} {
    set files [lsort [glob -nocomplain -directory $folder loop_*__*.txt loopinfo__*.txt]]
    if {![llength $files]} { error "no loop gain files in $folder" }
    foreach path $files {
        set name [file rootname [file tail $path]]
        if {[catch {margin [read_response $path]} result]} { error "[file tail $path]: $result" }
        lassign $result peak crossings margin at encirclements open_rhp
        if {[regexp {^loop_(.+)__(.+)$} $name -> figure label]} {
            if {$crossings == 0} { error "$label: loop gain never crosses 0 dB (peak [format %.1f $peak] dB)" }
            puts [format "%s = %.2f" $figure $margin]
            puts [format "%s_crossing_mhz = %.3f" $label [expr {$at / 1e6}]]
            if {$open_rhp} { puts [format "%s_nyquist_ccw = %d" $label $encirclements] }
        } elseif {[regexp {^loopinfo__(.+)$} $name -> label]} {
            puts [format "%s_peak_db = %.2f" $label $peak]
            if {$crossings} { puts [format "%s_pm_deg = %.2f" $label $margin] }
        }
    }
}

if {[info script] eq $::argv0} {
    set folder [wrdata::run_folder $argv]
    if {[catch {loopgain::main $folder} message]} {
        puts stderr "loopgain: $message"
        exit 1
    }
}
