#!/usr/bin/env tclsh
# Reruns a copy of one sign-off run folder in plain ngspice with one more option line, under
# the start-up file that signoff gives its own runs, and then the bench's post line.

proc fail {message} {
    puts stderr "rerun: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# The post line of one bench in a sign-off configuration, or an empty string.
proc post_line {config bench} {
    foreach block [split [string map {"\[\[" \x01} [read_file $config]] \x01] {
        if {[regexp -line {^name = "([^"]+)"} $block -> name] && $name eq $bench} {
            if {[regexp -line {^post = "([^"]+)"} $block -> post]} { return $post }
            return ""
        }
    }
    fail "$config has no bench $bench"
}

if {[llength $argv] != 5} {
    puts stderr "usage: rerun.tcl CONFIG BENCH SOURCE_FOLDER TARGET_FOLDER OPTION"
    exit 1
}
lassign $argv config bench source target option
set root [pwd]
set post [post_line $config $bench]

# COPY
# The copy loses the source's logs and waveforms, so that a rerun that dies leaves nothing of
# the old run to compare.
set deck [read_file [file join $source run.sp]]
if {[regexp -nocase -line {^\s*\.?options?\s.*reltol} $deck]} {
    fail "$source/run.sp sets reltol itself, so an added option would not be the one in force"
}
file delete -force $target
file copy $source $target
foreach path [glob -nocomplain -directory $target *.log *.cmd *.txt] { file delete $path }

set lines [split $deck "\n"]
set handle [open [file join $target run.sp] w]
puts -nonewline $handle [join [linsert $lines 1 $option] "\n"]
close $handle
set handle [open [file join $target .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
close $handle

# RUN
set start [clock seconds]
cd $target
if {[catch {exec ngspice -b run.sp > run.log 2> run.err}]} { fail "ngspice failed, see $target/run.err" }
puts "$bench: ngspice took [expr {[clock seconds] - $start}] s with $option"

if {$post ne ""} {
    set ::env(SIGNOFF_DIR) [pwd]
    cd $root
    if {[catch {exec bash -e -o pipefail -c $post > [file join $::env(SIGNOFF_DIR) post.log]} message]} {
        fail "post line failed: $post: $message"
    }
}
