package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts twotone.tcl]

set script [file join [file dirname [info script]] .. scripts twotone.tcl]

# Writes time and value columns, as wrdata does, for the components {frequency
# amplitude phase} plus an offset, at the given times.
proc wave {name times components {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set path [makeFile {} $name]
    set handle [open $path w]
    foreach time $times {
        set value $offset
        foreach component $components {
            lassign $component frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2 * $pi * $frequency * $time + $phase)}]
        }
        puts $handle [format "%.12e %.12e" $time $value]
    }
    close $handle
    return $path
}

proc even {from to step} {
    set times {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set i 0} {$i <= $count} {incr i} { lappend times [expr {$from + $i * $step}] }
    return $times
}

# Seeded steps drawn evenly between LOW and HIGH.
proc uneven {from to low high seed} {
    expr {srand($seed)}
    set times [list $from]
    set time $from
    while {$time < $to} {
        set time [expr {$time + $low + ($high - $low) * rand()}]
        lappend times $time
    }
    return $times
}

# Tones at f0 -+ 0.5 MHz with their products 2 f1 - f2 and 2 f2 - f1.
proc tones {f0 tone_low tone_high im3_low im3_high} {
    set f1 [expr {$f0 - 0.5e6}]
    set f2 [expr {$f0 + 0.5e6}]
    list [list $f1 $tone_low 0.3] [list $f2 $tone_high 1.1] \
        [list [expr {2 * $f1 - $f2}] $im3_low -0.7] [list [expr {2 * $f2 - $f1}] $im3_high 2.0]
}

# Each amplitude within TOLERANCE of its value, as a ratio.
proc near {amplitudes expected tolerance} {
    set result {}
    foreach key {tone_low tone_high im3_low im3_high} value $expected {
        lappend result [expr {abs([dict get $amplitudes $key] / $value - 1) < $tolerance}]
    }
    return $result
}

proc decibels {values} {
    set result {}
    foreach value $values { lappend result [format %.2f $value] }
    return $result
}

# EXACT CASES
test even_steps {unequal tones and products, lower product the smaller, 0.25 ns steps} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 8e-3 3e-6 10e-6]]
    near [twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6] {10e-3 8e-3 3e-6 10e-6} 0.01
} -result {1 1 1 1}

# 20 log10(3e-6 / 9e-3) = -69.54 and 20 log10(10e-6 / 9e-3) = -59.08
test dbc_lower_first {dBc against the mean tone, lower product first, below the tones negative} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 8e-3 3e-6 10e-6]]
    decibels [twotone::im3_dbc [twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6]]
} -result {-69.54 -59.08}

test upper_smaller {the upper product the smaller} -body {
    set path [wave swapped.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 8e-3 10e-6 3e-6]]
    decibels [twotone::im3_dbc [twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6]]
} -result {-59.08 -69.54}

# With f0 off the grid of the window, a rectangular window would leak the
# negative-frequency images into the products at about -45 dBc. The Hann window
# leaves them near -110 dBc over 2 us, which moves a -70 dBc product by 0.1 dB.
# A 5 mV offset rides along.
test off_grid {f0 = 13.8895 MHz, products at -70 dBc, on an offset} -body {
    set path [wave off_grid.txt [even 0 3e-6 0.25e-9] [tones 13.8895e6 10e-3 10e-3 3.16e-6 3.16e-6] 5e-3]
    set dbc [twotone::im3_dbc [twotone::amplitudes $path 13.3895e6 14.3895e6 1e-6 3e-6]]
    list [expr {abs([lindex $dbc 0] + 70.0) < 0.15}] [expr {abs([lindex $dbc 1] + 70.0) < 0.15}]
} -result {1 1}

test large_tones {50 mV tones with products at -40 dBc over 4 us} -body {
    set path [wave large.txt [even 0 5e-6 0.5e-9] [tones 13.8895e6 50e-3 50e-3 0.5e-3 0.2e-3]]
    decibels [twotone::im3_dbc [twotone::amplitudes $path 13.3895e6 14.3895e6 1e-6 5e-6]]
} -result {-40.00 -47.96}

# UNEVEN STEPS
# Seeded steps of 0.2 to 0.8 ns, and the even-step result for comparison.
test uneven_steps {steps of 0.2 to 0.8 ns, products at -70 and -60 dBc} -body {
    set components [tones 13.8895e6 10e-3 10e-3 3.16e-6 10e-6]
    set path [wave uneven.txt [uneven 0 3.1e-6 0.2e-9 0.8e-9 7] $components]
    set dbc [twotone::im3_dbc [twotone::amplitudes $path 13.3895e6 14.3895e6 1e-6 3e-6]]
    list [expr {abs([lindex $dbc 0] + 70.0) < 0.15}] [expr {abs([lindex $dbc 1] + 60.0) < 0.15}]
} -result {1 1}

# Steps that swing with twice the signal frequency, as a step control
# following the curvature of the output would make them.
test steps_follow_signal {steps of 0.5 ns swinging by half at 2 f0} -body {
    set pi [expr {acos(-1)}]
    set times [list 0.0]
    set time 0.0
    while {$time < 3.1e-6} {
        set time [expr {$time + 0.5e-9 * (1 + 0.5 * sin(2 * $pi * 2 * 13.8895e6 * $time))}]
        lappend times $time
    }
    set path [wave follow.txt $times [tones 13.8895e6 10e-3 10e-3 3.16e-6 3.16e-6]]
    set dbc [twotone::im3_dbc [twotone::amplitudes $path 13.3895e6 14.3895e6 1e-6 3e-6]]
    list [expr {abs([lindex $dbc 0] + 70.0) < 0.15}] [expr {abs([lindex $dbc 1] + 70.0) < 0.15}]
} -result {1 1}

# WINDOW
# A window off the grid of the spacing lets the tones leak into the products
# through the Hann sidelobe at the spacing, -89 dBc at 20.5 periods and -72 dBc at
# 10.3, where a -70 dBc product reads -66.4 dB.
test window_not_whole {a window of 20.5 periods of the spacing} -body {
    set path [wave long.txt [even 0 22e-6 0.5e-9] [tones 13.8895e6 10e-3 10e-3 10e-6 10e-6]]
    set dbc [twotone::im3_dbc [twotone::amplitudes $path 13.3895e6 14.3895e6 1e-6 21.5e-6]]
    list [expr {abs([lindex $dbc 0] + 60.0) < 0.5}] [expr {abs([lindex $dbc 1] + 60.0) < 0.5}]
} -result {1 1}

test window_outside {a window past the end of the data is an error} -body {
    set path [wave short.txt [even 0 2e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6
} -returnCodes error -match glob -result {*outside the data*}

test window_before {a window before the first sample is an error} -body {
    set path [wave late.txt [even 0.9e-6 3e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 13.5e6 14.5e6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the data*}

test one_spacing_period {a window of one period of the spacing is an error} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 13.5e6 14.5e6 1e-6 2e-6
} -returnCodes error -match glob -result {*two periods*}

# ARGUMENTS AND FILES
test tones_swapped {f1 above f2 is an error} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 14.5e6 13.5e6 1e-6 3e-6
} -returnCodes error -match glob -result {*f1 < f2*}

test tones_equal {f1 equal to f2 is an error} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 14e6 14e6 1e-6 3e-6
} -returnCodes error -match glob -result {*f1 < f2*}

# 4 ns is 16 samples per period of the 15.5 MHz product.
test sparse_samples {4 ns steps are too few per period of the upper product} -body {
    set path [wave sparse.txt [even 0 3e-6 4e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6
} -returnCodes error -match glob -result {*fewer than 20*}

test missing_file {a missing file is an error} -body {
    twotone::amplitudes [file join [temporaryDirectory] none.txt] 13.5e6 14.5e6 1e-6 3e-6
} -returnCodes error -match glob -result {*cannot read*}

test garbled_line {a garbled line is an error} -body {
    set path [wave garbled.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 10e-3 3e-6 3e-6]]
    set handle [open $path a]
    puts $handle "3.1e-6 0.0x1"
    close $handle
    twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6
} -returnCodes error -match glob -result {*not a number*}

test header_skipped {a header line of vector names is skipped} -body {
    set path [wave header.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 8e-3 3e-6 10e-6]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "time vout\n$text"
    close $handle
    decibels [twotone::im3_dbc [twotone::amplitudes $path 13.5e6 14.5e6 1e-6 3e-6]]
} -result {-69.54 -59.08}

# COMMAND LINE
test command_prints {the command prints im3_dbc for the lower, then the upper product} -body {
    set path [wave even.txt [even 0 3e-6 0.25e-9] [tones 14e6 10e-3 8e-3 3e-6 10e-6]]
    regexp -all -inline -line {^im3_dbc = \S+$} [exec tclsh $script $path 13.5e6 14.5e6 1e-6 3e-6]
} -result {{im3_dbc = -69.54} {im3_dbc = -59.08}}

test command_garbled_fails {the command exits non-zero on a garbled file} -body {
    set path [makeFile "0 0.1\n1e-9 x" bad.txt]
    catch {exec tclsh $script $path 13.5e6 14.5e6 0 1e-9}
} -result 1

test command_missing_fails {the command exits non-zero on a missing file} -body {
    catch {exec tclsh $script [file join [temporaryDirectory] none.txt] 13.5e6 14.5e6 1e-6 3e-6}
} -result 1

cleanupTests
