package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loopgain.tcl]

# Complex response of A0 / prod(1 + j f / p), written as loopgain reads it.
proc response {a0 poles {sign 1}} {
    set points {}
    for {set decade 0} {$decade <= 400} {incr decade} {
        set frequency [expr {10 ** ($decade / 50.0)}]
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set denominator [expr {1 + $x * $x}]
            set new_re [expr {($re + $im * $x) / $denominator}]
            set new_im [expr {($im - $re * $x) / $denominator}]
            set re $new_re
            set im $new_im
        }
        lappend points [list $frequency $re $im]
    }
    return $points
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}


# Points in polar form: frequency, magnitude, phase in degrees.
proc polar {rows} {
    set points {}
    foreach {frequency magnitude phase} $rows {
        set angle [expr {$phase * acos(-1) / 180}]
        lappend points [list $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    return $points
}

test worst_crossing_last {two crossings at 150 and 30 degrees of margin} -body {
    lassign [loopgain::margin [polar {1 10 0  10 0.1 -60  100 10 -120  1000 0.1 -180}]] peak crossings margin
    list $crossings [format %.0f $margin]
} -result {2 30}

test worst_crossing_first {two crossings at 60 and 150 degrees of margin} -body {
    lassign [loopgain::margin [polar {1 10 -80  10 0.1 -160  100 10 -20  1000 0.1 -40}]] peak crossings margin
    list $crossings [format %.0f $margin]
} -result {2 60}

set folder [makeDirectory loops]

test one_pole {A0 = 100, pole 1 kHz: crossing 99.99 kHz, margin 90.57 deg} -body {
    lassign [loopgain::margin [response 100 {1e3}]] peak crossings margin at
    list [format %.1f $peak] $crossings [format %.1f $margin] [expr {abs($at / 99995.0 - 1) < 0.01}]
} -result {40.0 1 90.6 1}

test two_pole_golden {A0 = 1e4, poles 1 Hz and 10 kHz: crossing 7.86 kHz, margin 51.8 deg} -body {
    lassign [loopgain::margin [response 1e4 {1 1e4}]] peak crossings margin at
    list [format %.0f $margin] [expr {abs($at / 7861.5 - 1) < 0.02}]
} -result {52 1}

test three_pole_unstable {three equal poles at gain 100 give a negative margin} -body {
    lassign [loopgain::margin [response 100 {1e3 1e3 1e3}]] peak crossings margin
    expr {$margin < -30}
} -result 1

test positive_feedback {in phase at DC and circling -1 clockwise is an unstable closed loop} -body {
    list [catch {loopgain::margin [response 100 {1e3} -1]} message] [string match "*-1 times*unstable*" $message]
} -result {1 1}

test in_phase_below_unity {in phase at DC below unity is positive feedback} -body {
    list [catch {loopgain::margin [response 0.5 {1e3} -1]} message] [string match *positive* $message]
} -result {1 1}

# The recorded case of a loop whose open loop has a right-half-plane pole.
set rhp_case [file join [file dirname [info script]] cases loop_rhp_pole.txt]

test rhp_pole_stable {one counter-clockwise encirclement: 89.9 deg at 1 kHz} -body {
    lassign [loopgain::margin [loopgain::read_response $rhp_case]] peak crossings margin at encirclements open_rhp
    list [format %.1f $peak] $crossings [format %.1f $margin] [expr {abs($at / 1e3 - 1) < 0.01}] $encirclements $open_rhp
} -result {60.0 1 89.9 1 1 1}

test rhp_pole_mirrored {the same plot traced the other way round is unstable} -body {
    set mirrored {}
    foreach point [loopgain::read_response $rhp_case] {
        lassign $point frequency re im
        lappend mirrored [list $frequency $re [expr {-$im}]]
    }
    list [catch {loopgain::margin $mirrored} message] [string match "*-1 times*unstable*" $message]
} -result {1 1}

test rhp_pole_printed {the bench output states the encirclement count} -body {
    file delete {*}[glob -nocomplain -directory $folder *]
    file copy $rhp_case [file join $folder loop_pm_high_deg__v2_cold.txt]
    exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder
} -result "pm_high_deg = 89.89\nv2_cold_crossing_mhz = 0.001\nv2_cold_nyquist_ccw = 1"

test normal_loop_no_turns {a stable loop that starts near 0 deg has no encirclement} -body {
    lindex [loopgain::margin [response 1e4 {1 1e4}]] 4
} -result 0

test worst_of_two_files {each file prints its own margin, in both orders} -body {
    foreach {name poles} {loop_pm_deg__a.txt {1e3} loop_pm_deg__b.txt {1 1e4}} {
        set text "frequency T T\n"
        foreach point [response [expr {$poles eq {1e3} ? 100 : 1e4}] $poles] { append text [join $point] \n }
        write_file [file join $folder $name] $text
    }
    set output [exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder]
    set margins {}
    foreach {- value} [regexp -all -inline {pm_deg = ([0-9.]+)} $output] { lappend margins [expr {round($value * 10) / 10.0}] }
    set margins
} -result {90.6 51.8}

test no_crossing_fails {a judged loop that never reaches 0 dB is an error} -body {
    file delete {*}[glob -directory $folder *]
    set text "frequency T T\n"
    foreach point [response 0.2 {1e3}] { append text [join $point] \n }
    write_file [file join $folder loop_pm_deg__weak.txt] $text
    catch {exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder} message
    string match *never* $message
} -result 1

test below_zero_db_info {a loop allowed to stay below 0 dB prints its peak} -body {
    file delete {*}[glob -directory $folder *]
    set text "frequency T T\n"
    foreach point [response 0.2 {1e3}] { append text [join $point] \n }
    write_file [file join $folder loopinfo__g1_alone.txt] $text
    exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder
} -result {g1_alone_peak_db = -13.98}

test garbled_fails {a garbled file is an error} -body {
    write_file [file join $folder loop_pm_deg__bad.txt] "frequency T T\n1e3 0.5\n"
    catch {exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder}
} -result 1

test missing_fails {an empty folder is an error} -body {
    file delete {*}[glob -directory $folder *]
    catch {exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] $folder}
} -result 1

cleanupTests
