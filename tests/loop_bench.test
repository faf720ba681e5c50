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

# Runs one loop_bench call in a fresh interpreter with the sign-off settings of $folder.
proc call {folder script} {
    makeFile {} header.spice
    makeFile {} cells.spice
    set path [makeFile "source [list [file join $::root scripts loop_bench.tcl]]\n$script" call.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join [temporaryDirectory] header.spice] \
            SIGNOFF_NETLIST=[file join [temporaryDirectory] cells.spice] tclsh $path 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test nodesets_known {wrnodev lines become nodesets, values kept exactly} -body {
    set folder [makeDirectory seeds]
    set path [makeFile "* Intermediate Transient Solution\n* Circuit: test\n.ic v(vdd) = 1.8\n.ic v(xdut.v2p) = 6.002261840e-01\n.ic v(nextn) = -3e-05\n" seed.txt $folder]
    call $folder "puts -nonewline \[loop_bench::nodesets [list $path]\]"
} -result {0 {.nodeset v(vdd)=1.8
.nodeset v(xdut.v2p)=6.002261840e-01
.nodeset v(nextn)=-3e-05}}

test nodesets_garbled {a line that is not a node voltage fails} -body {
    set folder [makeDirectory seeds_bad]
    set path [makeFile ".ic v(vdd) = 1.8\n.ic v(outp) = nan-ish\n" seed.txt $folder]
    call $folder "loop_bench::nodesets [list $path]"
} -match glob -result {1 {loop_bench: *not a node voltage*}}

test nodesets_empty {a seed file with no node voltage fails} -body {
    set folder [makeDirectory seeds_empty]
    set path [makeFile "* Intermediate Transient Solution\n" seed.txt $folder]
    call $folder "loop_bench::nodesets [list $path]"
} -match glob -result {1 {loop_bench: *no node voltages}}

test nodesets_missing {a missing seed file fails} -body {
    set folder [makeDirectory seeds_none]
    call $folder "loop_bench::nodesets [list [file join $folder seed.txt]]"
} -match glob -result {1 {loop_bench: cannot read*}}

test compose_layout {title, header, cells, body with project includes resolved, extra, control, end} -body {
    set folder [makeDirectory compose]
    lassign [call $folder "puts -nonewline \[loop_bench::compose benches/biquad_ac.sp {.nodeset v(a)=1} {op}\]"] status text
    set lines [split $text "\n"]
    list $status [lindex $lines 0] [string match "*header.spice*" [lindex $lines 1]] [string match "*cells.spice*" [lindex $lines 2]] \
        [expr {[lsearch -exact $lines ".include \"[file join $root spice biquad.spice]\""] > 0}] \
        [lrange $lines end-5 end]
} -result {0 {biquad_ac: centre frequency, Q and code steps over all codes in both ranges} 1 1 1 {{.nodeset v(a)=1} .control {set num_threads=1} op .endc .end}}

cleanupTests
file delete -force $scratch
