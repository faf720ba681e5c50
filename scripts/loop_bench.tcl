source [file join [file dirname [info script]] cut_loop.tcl]

namespace eval loop_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the start-up file that signoff gives its own decks
    variable spiceinit {
        set ngbehavior=hsa
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
    }
}

proc loop_bench::fail {message} {
    puts stderr "loop_bench: $message"
    exit 1
}

proc loop_bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set: run this bench through signoff" }
    return $::env($name)
}

proc loop_bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CUT COPIES
proc loop_bench::cut {cell newname args} {
    set netlist [setting SIGNOFF_NETLIST]
    if {[catch {cut_loop::cut $netlist $cell $newname $args} text]} { fail $text }
    write_file [file join [setting SIGNOFF_DIR] $newname.spice] $text
}

proc loop_bench::lift {path cell newname args} {
    variable root
    if {[catch {cut_loop::lift [file join $root $path] $cell $newname $args} text]} { fail $text }
    write_file [file join [setting SIGNOFF_DIR] $newname.spice] $text
}

# SIMULATION
# The deck's title line, then the kit header and the supplied cells, then the
# rest of the deck, which includes the cut copies from the run folder.
proc loop_bench::simulate {deck} {
    variable root
    variable spiceinit
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]

    set path [file join $root $deck]
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set text "[lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n"
    append text [join [lrange $lines 1 end] "\n"]
    write_file [file join $folder run.sp] $text

    # Run ngspice under signoff's settings from this folder, so that a rerun
    # by hand reads the same start-up file.
    set init {}
    foreach line [split $spiceinit "\n"] {
        if {[string trim $line] ne ""} { append init [string trim $line]\n }
    }
    write_file [file join $folder .spiceinit] $init
    foreach old [glob -nocomplain -directory $folder loop_*.txt loopinfo_*.txt] { file delete $old }

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log}]
    cd $here

    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {$status} { fail "ngspice failed, see [file join $folder run.log]" }
    if {![string match "*Compatibility modes selected: hs a*" $log]} {
        fail "ngspice did not read the start-up file, see [file join $folder run.log]"
    }
    foreach pattern {{(?ni)^\s*error\M} {(?ni)^\s*fatal} {(?ni)simulation\(s\) aborted} {(?ni)timestep too small}} {
        if {[regexp $pattern $log line]} { fail "ngspice: [string trim $line], see [file join $folder run.log]" }
    }
}

# MARGINS
# Prints what loopgain.tcl prints, and fails unless each figure came out as
# often as expected.
proc loop_bench::margins {expected} {
    variable root
    set folder [setting SIGNOFF_DIR]
    if {[catch {exec tclsh [file join $root scripts loopgain.tcl] $folder 2>@1} output]} { fail $output }
    puts $output

    foreach {figure count} $expected {
        set seen [llength [regexp -all -inline -line "^$figure = " $output]]
        if {$seen != $count} { fail "$figure printed $seen times, expected $count" }
    }
}
