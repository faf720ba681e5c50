package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_bench_test.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# A loop of 10 / (1 + s/w)^2: it crosses 0 dB at 3 w with about 37 degrees of margin.
set deck {two-pole loop
V1 in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 1n
E1 b 0 a 0 1
R2 b c 1k
C2 c 0 1n
.control
ac dec 20 1 1e9
let t = 10 * v(c)
wrdata loop_pm_high_deg__one.txt t
.endc
.end
}

# Runs the bench steps in a fresh run folder, as signoff would call them.
proc bench {name deck expected} {
    set folder [makeDirectory $name]
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    makeFile {} header.spice
    makeFile {} cells.spice

    set script [makeFile "source [list [file join $::root scripts loop_bench.tcl]]
loop_bench::simulate [list $path]
loop_bench::margins [list $expected]" $name.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join [temporaryDirectory] header.spice] \
            SIGNOFF_NETLIST=[file join [temporaryDirectory] cells.spice] tclsh $script 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test good_run {a good run prints the margin and exits 0} -body {
    lassign [bench good $deck {pm_high_deg 1}] status output
    list $status [regexp -line {^pm_high_deg = 36\.9[0-9]$} $output] \
        [file exists [file join [temporaryDirectory] good .spiceinit]]
} -result {0 1 1}

test missing_figure {a figure printed fewer times than expected fails} -body {
    bench short $deck {pm_high_deg 2}
} -match glob -result {1 {*loop_bench: pm_high_deg printed 1 times, expected 2}}

test ngspice_error {an ngspice error fails the bench} -body {
    bench broken "broken deck\nX1 a b no_such_cell\n.end\n" {pm_high_deg 1}
} -match glob -result {1 {loop_bench: ngspice*}}

test outside_signoff {the bench needs the run folder and netlist from signoff} -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST tclsh [file join $root benches booster_loop.tcl]} output]
    list $status $output
} -result {1 {loop_bench: SIGNOFF_NETLIST is not set: run this bench through signoff}}

cleanupTests
file delete -force $scratch
