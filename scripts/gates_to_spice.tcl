#!/usr/bin/env tclsh

package require Tcl 8.6

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT CELLS
# Pin order comes from the kit's .subckt lines, directions from its Verilog black boxes.
proc read_kit_pins {path} {
    set pins [dict create]
    set logical {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line]} {
            append logical " [string range $line 1 end]"
            continue
        }
        lappend lines $logical
        set logical $line
    }
    lappend lines $logical
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set pins $cell $ports
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt found in $path"
    }
    return $pins
}

proc read_kit_outputs {path} {
    set outputs [dict create]
    set cell {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*module\s+(\w+)} $line -> cell]} {
            dict set outputs $cell {}
        } elseif {$cell ne {} && [regexp {^\s*output\s+(\w+)\s*;} $line -> name]} {
            dict lappend outputs $cell $name
        }
    }
    return $outputs
}

# TOKENS
proc tokenize {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    set line 1
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr line [regexp -all \n $space]
            incr position [string length $space]
        } elseif {[regexp {^//[^\n]*} $rest comment]} {
            incr position [string length $comment]
        } elseif {[regexp {^/\*.*?\*/} $rest comment]} {
            incr line [regexp -all \n $comment]
            incr position [string length $comment]
        } elseif {[regexp {^\\(\S+)} $rest whole name]} {
            lappend tokens [list id $name $line]
            incr position [string length $whole]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest name]} {
            lappend tokens [list id $name $line]
            incr position [string length $name]
        } elseif {[regexp {^[0-9]*'[sS]?[bBhHdDoO]?[0-9a-fA-FxXzZ_]+} $rest number]} {
            lappend tokens [list const $number $line]
            incr position [string length $number]
        } elseif {[regexp {^[0-9]+} $rest number]} {
            lappend tokens [list number $number $line]
            incr position [string length $number]
        } elseif {[string first [string index $rest 0] "()\[\];,.=:"] >= 0} {
            lappend tokens [list [string index $rest 0] [string index $rest 0] $line]
            incr position
        } else {
            fail "line $line: unexpected character '[string index $rest 0]'"
        }
    }
    return $tokens
}

# PARSER
# Reads the flat structural subset that Yosys writes: declarations, single-bit assigns and cell instances.
namespace eval parser {
    variable tokens {}
    variable index 0
}

proc parser::peek {} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        return [list end {} end-of-file]
    }
    return [lindex $tokens $index]
}

proc parser::where {} {
    return "line [lindex [peek] 2]"
}

proc parser::next {{expected {}}} {
    variable index
    set token [peek]
    if {[lindex $token 0] eq "end"} {
        ::fail "unexpected end of file"
    }
    if {$expected ne {} && [lindex $token 0] ne $expected} {
        ::fail "[where]: expected '$expected', found '[lindex $token 1]'"
    }
    incr index
    return [lindex $token 1]
}

proc parser::accept {kind} {
    if {[lindex [peek] 0] eq $kind} {
        next
        return 1
    }
    return 0
}

proc parser::range {} {
    if {![accept \[]} {
        return {}
    }
    set high [next number]
    next :
    set low [next number]
    next \]
    return [list $high $low]
}

# A net reference is a name, a name with one bit index, a 1-bit constant or nothing.
proc parser::reference {} {
    set token [peek]
    switch -- [lindex $token 0] {
        const {
            next
            set value [lindex $token 1]
            if {![regexp {^(1?)'[bBhHdD]?0*([01])$} $value -> width bit]} {
                ::fail "[where]: constant '$value' is not a single 0 or 1"
            }
            return [list const $bit]
        }
        id {
            set name [next]
            if {[accept \[]} {
                set bit [next number]
                next \]
                set name "$name\[$bit\]"
            }
            return [list net $name]
        }
        ) {
            return [list none {}]
        }
        default {
            ::fail "[where]: expected a net, found '[lindex $token 1]'"
        }
    }
}

proc parser::module {text} {
    variable tokens [::tokenize $text]
    variable index 0
    set module [dict create name {} ports {} directions {} vectors {} assigns {} instances {}]

    if {[next id] ne "module"} {
        ::fail "line 1: the netlist must start with a module"
    }
    dict set module name [next id]
    next (
    if {![accept )]} {
        dict lappend module ports [next id]
        while {[accept ,]} {
            dict lappend module ports [next id]
        }
        next )
    }
    next \;

    while 1 {
        set line [where]
        set keyword [next id]
        switch -- $keyword {
            endmodule {
                break
            }
            input - output - inout - wire {
                set width [range]
                while 1 {
                    set name [next id]
                    if {$keyword ne "wire"} {
                        dict set module directions $name $keyword
                    }
                    if {$width ne {}} {
                        dict set module vectors $name $width
                    }
                    if {![accept ,]} break
                }
                next \;
            }
            assign {
                set target [reference]
                next =
                set source [reference]
                next \;
                if {[lindex $target 0] ne "net" || [lindex $source 0] eq "none"} {
                    ::fail "$line: unsupported assign"
                }
                dict lappend module assigns [list [lindex $target 1] $source]
            }
            default {
                set cell $keyword
                set instance [next id]
                set connections {}
                next (
                if {![accept )]} {
                    while 1 {
                        next .
                        set pin [next id]
                        next (
                        set net [reference]
                        next )
                        if {[dict exists $connections $pin]} {
                            ::fail "$line: pin $pin of $instance is connected twice"
                        }
                        dict set connections $pin $net
                        if {![accept ,]} break
                    }
                    next )
                }
                next \;
                dict lappend module instances [list $instance $cell $connections $line]
            }
        }
    }
    if {[lindex [peek] 0] ne "end"} {
        ::fail "[where]: text after endmodule"
    }
    return $module
}

# NETS
# Assigns merge nets. A port names its net, and a constant becomes a supply.
proc find {name} {
    global alias
    while {[dict exists $alias $name]} {
        set name [dict get $alias $name]
    }
    return $name
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ clean
    return $clean
}

proc main {arguments} {
    global alias
    set kit_dir {}
    if {[lindex $arguments 0] eq "-kit"} {
        set kit_dir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set kit_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    }
    if {[llength $arguments] != 2} {
        fail "usage: gates_to_spice.tcl ?-kit DIR? GATES.v OUT.spice"
    }
    if {$kit_dir eq {}} {
        fail "PDK_ROOT is not set and no -kit was given"
    }
    lassign $arguments input output

    set kit_pins [read_kit_pins $kit_dir/spice/sky130_fd_sc_hd.spice]
    set kit_outputs [read_kit_outputs $kit_dir/verilog/sky130_fd_sc_hd__blackbox.v]
    set module [parser::module [read_text $input]]
    set ports [dict get $module ports]
    set directions [dict get $module directions]

    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
        if {[dict exists $module vectors $port]} {
            fail "port $port is a vector, split the ports first"
        }
        if {$port in {VPWR VGND}} {
            fail "port $port clashes with the supply names"
        }
    }

    # MERGE ASSIGNED NETS
    set alias [dict create]
    set tied [dict create]
    foreach assign [dict get $module assigns] {
        lassign $assign target source
        set target [find $target]
        if {[lindex $source 0] eq "const"} {
            dict set tied $target [lindex $source 1]
            continue
        }
        set source [find [lindex $source 1]]
        if {$source eq $target} continue
        if {$target in $ports && $source in $ports} {
            fail "ports $target and $source are joined, which needs a buffer"
        }
        if {$target in $ports} {
            dict set alias $source $target
        } else {
            dict set alias $target $source
        }
    }
    set constants [dict create]
    dict for {net bit} $tied {
        set net [find $net]
        if {$net in $ports && [dict get $directions $net] ne "output"} {
            fail "input port $net is tied to a constant"
        }
        dict set constants $net $bit
    }

    # INSTANCES
    set lines {}
    set drivers [dict create]
    set loads [dict create]
    set used_names [dict create]
    foreach port $ports {
        dict set used_names [spice_name $port] $port
        if {[dict get $directions $port] ne "output"} {
            dict set drivers $port input
        }
    }
    foreach supply {VPWR VGND} {
        dict set used_names $supply $supply
    }
    foreach instance [dict get $module instances] {
        lassign $instance name cell connections line
        if {![dict exists $kit_pins $cell]} {
            fail "$line: unknown cell $cell (instance $name)"
        }
        set outputs [expr {[dict exists $kit_outputs $cell] ? [dict get $kit_outputs $cell] : {}}]
        set order [dict get $kit_pins $cell]
        dict for {pin net} $connections {
            if {$pin ni $order} {
                fail "$line: cell $cell has no pin $pin (instance $name)"
            }
        }
        set nodes {}
        foreach pin $order {
            switch -- $pin {
                VPWR - VPB { set supply VPWR }
                VGND - VNB { set supply VGND }
                default { set supply {} }
            }
            set net [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : {none {}}}]
            if {$supply ne {}} {
                if {[lindex $net 0] ne "none" && [lindex $net 1] ne $supply} {
                    fail "$line: supply pin $pin of $name is connected to [lindex $net 1]"
                }
                lappend nodes $supply
                continue
            }
            switch -- [lindex $net 0] {
                none {
                    if {$pin ni $outputs} {
                        fail "$line: input $pin of $name is not connected"
                    }
                    set node "nc_[spice_name $name]_$pin"
                }
                const {
                    if {$pin in $outputs} {
                        fail "$line: output $pin of $name is tied to a constant"
                    }
                    set node [expr {[lindex $net 1] ? "VPWR" : "VGND"}]
                }
                net {
                    set base [find [lindex $net 1]]
                    if {[dict exists $module vectors $base]} {
                        fail "$line: the whole vector $base is on pin $pin of $name"
                    }
                    if {[dict exists $constants $base] && $base ni $ports} {
                        set node [expr {[dict get $constants $base] ? "VPWR" : "VGND"}]
                    } else {
                        set node [spice_name $base]
                        if {[dict exists $used_names $node] && [dict get $used_names $node] ne $base} {
                            fail "nets $base and [dict get $used_names $node] both become $node"
                        }
                        dict set used_names $node $base
                        if {$pin in $outputs} {
                            if {[dict exists $drivers $base]} {
                                fail "$line: net $base has a second driver, $name"
                            }
                            dict set drivers $base $name
                        } else {
                            dict set loads $base $name
                        }
                    }
                }
            }
            lappend nodes $node
        }
        lappend lines "X[spice_name $name] [join $nodes] $cell"
    }

    # TIE-OFFS AND CHECKS
    foreach port $ports {
        set net [find $port]
        if {[dict get $directions $port] eq "output" && [dict exists $constants $net]} {
            if {[dict exists $drivers $net]} {
                fail "output $port is both driven and tied to a constant"
            }
            set node [spice_name $port]
            set pins [dict get $kit_pins sky130_fd_sc_hd__conb_1]
            set hi [expr {[dict get $constants $net] ? $node : "nc_tie_${node}_HI"}]
            set lo [expr {[dict get $constants $net] ? "nc_tie_${node}_LO" : $node}]
            set nodes [lmap pin $pins {
                dict get [dict create VPWR VPWR VPB VPWR VGND VGND VNB VGND HI $hi LO $lo] $pin
            }]
            lappend lines "Xtie_$node $nodes sky130_fd_sc_hd__conb_1"
            dict set drivers $net tie
        }
    }
    foreach net [lsort [dict keys $loads]] {
        if {![dict exists $drivers $net]} {
            fail "net $net has loads but no driver"
        }
    }
    foreach port $ports {
        if {[dict get $directions $port] eq "output" && ![dict exists $drivers [find $port]]} {
            fail "output $port has no driver"
        }
    }

    set instance_names [dict create]
    foreach line $lines {
        set first [lindex [split $line] 0]
        if {[dict exists $instance_names $first]} {
            fail "two instances are both named $first"
        }
        dict set instance_names $first 1
        foreach node [lrange [split $line] 1 end-1] {
            if {[string match nc_* $node] && [dict exists $used_names $node]} {
                fail "net $node clashes with a no-connect name"
            }
        }
    }

    # WRITE
    set subckt [dict get $module name]
    set text "* $subckt, the kit's standard cells at transistor level\n"
    append text "* Generated by scripts/gates_to_spice.tcl from [file tail $input]. Do not edit.\n"
    append text ".subckt $subckt [join [lmap port $ports {spice_name $port}]] VPWR VGND\n"
    append text [join $lines \n]\n
    append text ".ends $subckt\n"
    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
}

main $argv
