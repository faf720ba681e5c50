yosys -import

set netlist $::env(SEQUENCER_NETLIST)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top sequencer

# BUFFERS
# The flow buffers the clock tree and ENABLE, so nets are followed through every buffer type
# in the netlist. Yosys takes no wildcard in a cone rule.
set file [open $netlist]
set text [read $file]
close $file
set pattern {sky130_fd_sc_hd__(?:clk)?(?:buf|bufbuf|dlybuf4s\d+|dlygate4sd\d+|dlymetal6s\d+s)_\d+}
set buffers [lsort -unique [regexp -all -inline $pattern $text]]

proc through_buffers {args} {
    if {![llength $::buffers]} {
        return $args
    }
    return [list {*}$args %co*:+[join $::buffers ,]\[A,X\] w:* %i]
}

# LATCHES AND FLIP-FLOPS
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__sdl* t:sky130_fd_sc_hd__edf* t:sky130_fd_sc_hd__sdf*
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_*
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dfrtp_* t:sky130_fd_sc_hd__dfstp_* %u %d

# PIN GATE
# CLK reaches one cell, the and2 with ENABLE, and the and2 only the clock gate's latch. Nothing
# else may see CLK in sleep, where it keeps running.
select -assert-count 1 w:CLK %co1 c:* %i
select -assert-count 1 w:CLK {%co1:+[A]} t:sky130_fd_sc_hd__and2_* %i
select -set pin_gate w:CLK {%co1:+[A]} t:sky130_fd_sc_hd__and2_* %i
select -set enabled_clock @pin_gate {%co1:+[X]} w:* %i
select -assert-count 1 @enabled_clock %co1 c:* %i
select -assert-count 1 @enabled_clock {%co1:+[CLK]} t:sky130_fd_sc_hd__dlclkp_* %i

# CLOCK TREE
# Every flip-flop is clocked from the clock gate through buffers alone. The tree may also carry
# the dummy inverters that balance its load, and nothing else.
select -set tree {*}[through_buffers t:sky130_fd_sc_hd__dlclkp_* {%co1:+[GCLK]} w:* %i]
select -assert-none t:sky130_fd_sc_hd__df* {%ci1:+[CLK]} w:* %i @tree %d
select -assert-none @tree %co1 c:* %i t:sky130_fd_sc_hd__df* %d t:sky130_fd_sc_hd__clkinv_* %d {*}[concat {*}[lmap type $buffers {list t:$type %d}]]
select -assert-none @tree {%co1:-[CLK]} t:sky130_fd_sc_hd__df* %i
select -assert-none @tree %co1 t:sky130_fd_sc_hd__clkinv_* %i {%co1:+[Y]} w:* %i %co1 c:* %i

# RESET
# ENABLE, buffered or not, is the only reset and the pin gate's other input.
select -set enable {*}[through_buffers w:ENABLE]
select -assert-none t:sky130_fd_sc_hd__df* {%ci1:+[RESET_B,SET_B]} w:* %i @enable %d
select -assert-none @pin_gate {%ci1:+[B]} w:* %i @enable %d
