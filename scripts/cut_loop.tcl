#!/usr/bin/env tclsh

namespace eval cut_loop {
    # kit transistors called as subcircuits (sky130_fd_pr__nfet_01v8, sg13_lv_pmos)
    variable mos_pattern {(^|_)[np](fet|mos)(_|$)}

    # nodes of the other elements that a net can be on
    variable node_counts {r 2 c 2 l 2 d 2 v 2 i 2 b 2 f 2 h 2 e 4 g 4 q 3 j 3}
}

# READ
# Returns {header body}: the .subckt line as words and the lines up to .ends,
# continuations joined. The first definition wins, as in ngspice.
proc cut_loop::read_subckt {path name} {
    if {![file isfile $path] || ![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation with no line before it" }
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set header {}
    set body {}
    foreach line $lines {
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set header $words
            }
            continue
        }
        if {$first eq ".ends"} { return [list $header $body] }
        if {$first eq ".subckt"} { error "$path: .subckt [lindex $words 1] inside $name" }
        lappend body $line
    }
    if {$inside} { error "$path: $name has no .ends" }
    error "$path: no .subckt $name"
}

# Words of a line without its inline comment, with "w = 1" read as "w=1".
proc cut_loop::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words {}
    foreach word [regexp -all -inline {(?:[^\s\x7b]|\x7b[^\x7d]*\x7d)+} $line] {
        if {[string index $word 0] in {$ ;}} { break }
        lappend words $word
    }
    return $words
}

proc cut_loop::ports {header} {
    set ports {}
    set parameters {}
    foreach word [lrange $header 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            error "cannot read the ports of: [join $header]"
        } else {
            lappend ports $word
        }
    }
    return [list $ports $parameters]
}

# ELEMENTS
# Returns {kind nodes model} for an element line, kind being mos, call or other.
# A MOS is an M line, or an X line that calls a kit transistor.
proc cut_loop::element {words} {
    variable mos_pattern
    variable node_counts
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {[dict exists $node_counts $letter]} {
        return [list other [lrange $words 1 [dict get $node_counts $letter]] {}]
    }
    if {$letter ni {m x}} { return {other {} {}} }

    set nodes {}
    set named 0
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            set named 1
        } elseif {$named} {
            error "cannot read: [join $words]"
        } else {
            lappend nodes $word
        }
    }

    if {$letter eq "m"} {
        if {[llength $nodes] != 5} { error "cannot read the MOS: [join $words]" }
        return [list mos [lrange $nodes 0 3] [lindex $nodes 4]]
    }
    if {[llength $nodes] < 2} { error "cannot read the instance: [join $words]" }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[regexp -nocase $mos_pattern $model]} {
        if {[llength $nodes] != 4} { error "a transistor needs four nodes: [join $words]" }
        return [list mos $nodes $model]
    }
    return [list call $nodes $model]
}

# The net itself, or one of its pieces (NET__1) in an RC extraction.
proc cut_loop::on_net {node net} {
    set node [string tolower $node]
    set net [string tolower $net]
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

proc cut_loop::uses_net {header body net} {
    foreach word [lrange $header 2 end] {
        if {[on_net $word $net]} { return 1 }
    }
    foreach line $body {
        lassign [element [words $line]] kind nodes
        foreach node $nodes {
            if {[on_net $node $net]} { return 1 }
        }
    }
    return 0
}

# CUT
# Every MOS whose gate is on a loop net and whose drain is not gets its gate on
# NET_probe. A diode on the net belongs to the amplifier and stays. Magic writes
# drain and source in either order, so a source on the net also marks a diode.
proc cut_loop::cut {path name newname nets} {
    lassign [read_subckt $path $name] header body
    lassign [ports $header] ports parameters
    if {![llength $nets]} { error "no loop net given" }

    set added {}
    set notes {}
    foreach net $nets {
        if {![uses_net $header $body $net]} { error "$path: no net $net in $name" }
        if {[uses_net $header $body ${net}_probe]} { error "$path: $name already has a net ${net}_probe" }
        foreach port $ports {
            if {[string equal -nocase $port $net]} { error "$path: $net is a port of $name" }
        }

        set cut {}
        set index 0
        foreach line $body {
            set words [words $line]
            lassign [element $words] kind nodes
            if {$kind eq "mos"} {
                lassign $nodes drain gate source
                if {[on_net $gate $net] && ![on_net $drain $net] && ![on_net $source $net]} {
                    lset words 2 ${net}_probe
                    lset body $index [join $words]
                    lappend cut [lindex $words 0]
                }
            }
            incr index
        }
        if {![llength $cut]} { error "$path: no transistor in $name has its gate on $net and its drain and source elsewhere" }
        lappend added $net ${net}_probe
        lappend notes "* ${net}_probe: [join $cut]"
    }

    set text [join $notes \n]\n
    append text ".subckt $newname [join [concat $ports $added $parameters]]\n"
    foreach line $body { append text $line\n }
    append text ".ends $newname\n"
    return $text
}

# LIFT
# Each named instance calls its cut copy instead, and the copy's NET and
# NET_probe come out as <instance>_NET and <instance>_NET_probe.
proc cut_loop::lift {path name newname specs} {
    lassign [read_subckt $path $name] header body
    lassign [ports $header] ports parameters
    if {![llength $specs]} { error "no instance given" }

    set added {}
    foreach spec $specs {
        if {![regexp {^([^=]+)=([^:]+):(.+)$} $spec -> instance cell nets]} {
            error "cannot read $spec (INSTANCE=CELL:NET,NET)"
        }
        set found {}
        set index 0
        foreach line $body {
            set words [words $line]
            if {[string equal -nocase [lindex $words 0] $instance]} {
                if {$found ne {}} { error "$path: $instance appears twice in $name" }
                set found $index
            }
            incr index
        }
        if {$found eq {}} { error "$path: no instance $instance in $name" }

        set words [words [lindex $body $found]]
        lassign [element $words] kind nodes
        if {$kind ne "call"} { error "$path: $instance calls no subcircuit" }
        set prefix [string tolower [string range $instance 1 end]]
        set extra {}
        foreach net [split $nets ,] {
            lappend extra ${prefix}_$net ${prefix}_${net}_probe
        }
        set called [llength $nodes]
        set words [concat [lrange $words 0 $called] $extra [list $cell] [lrange $words [expr {$called + 2}] end]]
        lset body $found [join $words]
        lappend added {*}$extra
    }

    set text ".subckt $newname [join [concat $ports $added $parameters]]\n"
    foreach line $body { append text $line\n }
    append text ".ends $newname\n"
    return $text
}

# MAIN
proc cut_loop::main {arguments} {
    set usage "usage: cut_loop.tcl cut NETLIST SUBCKT NEWNAME NET ... (gates on NET move to NET_probe)\n       cut_loop.tcl lift NETLIST SUBCKT NEWNAME INSTANCE=CELL:NET,NET ... (instances call cut copies)"
    if {[llength $arguments] < 5} { error $usage }
    set rest [lrange $arguments 1 3]
    set items [lrange $arguments 4 end]
    switch -- [lindex $arguments 0] {
        cut { return [cut {*}$rest $items] }
        lift { return [lift {*}$rest $items] }
        default { error $usage }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {cut_loop::main $argv} text]} {
        puts stderr "cut_loop: $text"
        exit 1
    }
    puts -nonewline $text
}
