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

# DECKS
# The deck's title line, then the kit header and the supplied cells, then the
# rest of the deck, which includes the cut copies from the run folder. A project
# file named by .include is given its full path, because the deck runs in the
# run folder. Lines in $extra go before the deck's .end, and a control section
# in $control after them.
proc loop_bench::compose {deck {extra ""} {control ""}} {
    variable root
    set path [file join $root $deck]
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name] && [file exists [file join $root $name]]} {
            set line ".include \"[file join $root $name]\""
        }
        lappend body $line
    }
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} { set body [lrange $body 0 end-1] }

    set text "[lindex $lines 0]\n.include \"[setting SIGNOFF_HEADER]\"\n.include \"[setting SIGNOFF_NETLIST]\"\n"
    append text [join $body "\n"] "\n"
    if {$extra ne ""} { append text [string trimright $extra] "\n" }
    if {$control ne ""} { append text ".control\nset num_threads=1\n" [string trimright $control] "\n.endc\n" }
    append text ".end\n"
    return $text
}

# Runs one deck as NAME.sp in the run folder under signoff's settings, so that a
# rerun by hand reads the same start-up file, and fails on any ngspice error.
proc loop_bench::run {name text} {
    variable spiceinit
    set folder [setting SIGNOFF_DIR]
    write_file [file join $folder $name.sp] $text
    set init {}
    foreach line [split $spiceinit "\n"] {
        if {[string trim $line] ne ""} { append init [string trim $line]\n }
    }
    write_file [file join $folder .spiceinit] $init

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here

    set log_path [file join $folder $name.log]
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    if {$status} { fail "ngspice failed, see $log_path" }
    if {![string match "*Compatibility modes selected: hs a*" $log]} {
        fail "ngspice did not read the start-up file, see $log_path"
    }
    foreach pattern {{(?ni)^\s*error\M} {(?ni)^\s*fatal} {(?ni)simulation\(s\) aborted} {(?ni)timestep too small}} {
        if {[regexp $pattern $log line]} { fail "ngspice: [string trim $line], see $log_path" }
    }
    return $log
}

# The loop decks run as run.sp.
proc loop_bench::simulate {deck} {
    set folder [setting SIGNOFF_DIR]
    foreach old [glob -nocomplain -directory $folder loop_*.txt loopinfo_*.txt] { file delete $old }
    run run [compose $deck]
}

# NODESETS
# Turns the .ic lines that ngspice's wrnodev writes into .nodeset lines.
proc loop_bench::nodesets {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set text {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {![regexp {^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)$} $line -> node value] || ![string is double -strict $value]} {
            fail "$path: not a node voltage: $line"
        }
        append text ".nodeset v($node)=$value\n"
    }
    if {$text eq ""} { fail "$path: no node voltages" }
    return $text
}

# SEEDED RUNS
# ngspice solves a fresh operating point for every analysis, from a cold start where
# Newton diverges on the boosted OTAs. Where every analysis of a range shares one
# operating point, seed.sp solves it once per range by gmin stepping, and each range's
# deck NAME_RANGE.sp starts $body from those node voltages as nodesets. $selects maps
# each range to the control lines that set it up. KLU cannot add a nodeset on a node
# that only sources and inductors touch; $drop is a pattern for such node names. Prints
# how many analyses of each range still fell back to gmin stepping.
proc loop_bench::seeded {deck extra selects name body label {drop ""}} {
    set folder [setting SIGNOFF_DIR]
    set control ""
    dict for {range select} $selects { append control $select "op\nwrnodev seed_$range.txt\n" }
    run seed [compose $deck "$extra\n.option noopiter" $control]

    dict for {range select} $selects {
        set text [nodesets [file join $folder seed_$range.txt]]
        if {$drop ne ""} { regsub -all -line "^\\.nodeset v\\($drop\\)=.*\n" $text {} text }
        set log [run ${name}_$range [compose $deck $extra\n$text $select$body]]
        puts "${range}_gmin_stepped_$label = [regexp -all {Starting dynamic gmin stepping} $log]"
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
