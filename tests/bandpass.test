package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts bandpass.tcl]

set script [file join [file dirname [info script]] .. scripts bandpass.tcl]

# Band-pass H = (j f f0 / Q) / (f0^2 - f^2 + j f f0 / Q), scaled by gain, on a
# sweep of 100 points a decade from f0 / 5 to 5 f0.
proc response {f0 q {gain 1.0}} {
    set text ""
    set start [expr {log10($f0 / 5)}]
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {10 ** ($start + $i / 100.0)}]
        set a [expr {$f0 * $f0 - $f * $f}]
        set b [expr {$f * $f0 / $q}]
        set d [expr {$a * $a + $b * $b}]
        append text [format "%.8e %.8e %.8e\n" $f [expr {$gain * $b * $b / $d}] [expr {$gain * $b * $a / $d}]]
    }
    return $text
}

proc write_range {folder range top q} {
    for {set code 0} {$code < 32} {incr code} {
        set handle [open [file join $folder [format bp_%s_%d.txt $range $code]] w]
        puts -nonewline $handle [response [expr {$top / (1 + 0.052 * $code)}] $q]
        close $handle
    }
}

proc figure {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)$" $output] { lappend values $value }
    return $values
}

test centre_known {f0 = 16 MHz, Q = 5 read back from a coarse sweep} -body {
    set handle [open [makeFile {} one.txt] w]
    puts -nonewline $handle [response 16e6 5 0.8]
    close $handle
    lassign [bandpass::centre [bandpass::read_response [file join [temporaryDirectory] one.txt]]] f0 q peak
    list [format %.3f [expr {$f0 / 1e6}]] [format %.2f $q] [format %.2f $peak]
} -result {16.000 5.00 0.80}

test centre_low_q {Q = 3.5 read back} -body {
    set handle [open [makeFile {} two.txt] w]
    puts -nonewline $handle [response 4e6 3.5]
    close $handle
    lassign [bandpass::centre [bandpass::read_response [file join [temporaryDirectory] two.txt]]] f0 q
    list [format %.3f [expr {$f0 / 1e6}]] [format %.2f $q]
} -result {4.000 3.50}

test whole_range {top, bottom, Q and the 31 steps of one range} -body {
    set folder [makeDirectory sweep]
    write_range $folder high 25.5e6 5
    set output [exec tclsh $script $folder]
    set steps [figure $output high_step_pct]
    list [format %.2f [figure $output high_f0_top_mhz]] [format %.3f [figure $output high_f0_bottom_mhz]] \
        [format %.2f [figure $output high_q_top]] [llength $steps] [format %.2f [lindex $steps 0]] [format %.2f [lindex $steps end]]
} -result {25.50 9.763 5.00 31 5.20 2.03}

test reversed_codes_negative {codes in the wrong order give negative steps} -body {
    set folder [makeDirectory reversed]
    for {set code 0} {$code < 32} {incr code} {
        set handle [open [file join $folder [format bp_low_%d.txt [expr {31 - $code}]]] w]
        puts -nonewline $handle [response [expr {6.4e6 / (1 + 0.052 * $code)}] 5]
        close $handle
    }
    set steps [figure [exec tclsh $script $folder] low_step_pct]
    expr {[lindex $steps 0] < 0}
} -result 1

test missing_code_fails {a range without code 17 is an error} -body {
    set folder [makeDirectory gap]
    write_range $folder high 25.5e6 5
    file delete [file join $folder bp_high_17.txt]
    list [catch {exec tclsh $script $folder} message] [string match "*code 17*" $message]
} -result {1 1}

test garbled_fails {a garbled line is an error} -body {
    set folder [makeDirectory garbled]
    write_range $folder high 25.5e6 5
    set handle [open [file join $folder bp_high_3.txt] a]
    puts $handle "1e6 nan-ish"
    close $handle
    catch {exec tclsh $script $folder}
} -result 1

test peak_off_sweep_fails {a peak at the sweep's edge is an error} -body {
    set handle [open [makeFile {} edge.txt] w]
    puts -nonewline $handle [response 1e9 5]
    close $handle
    set points [lrange [bandpass::read_response [file join [temporaryDirectory] edge.txt]] 0 60]
    catch {bandpass::centre $points}
} -result 1

test empty_folder_fails {no responses is an error} -body {
    catch {exec tclsh $script [makeDirectory empty]}
} -result 1

cleanupTests
