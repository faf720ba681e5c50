yosys -import

set pdk_root $::env(PDK_ROOT)
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $build/sequencer/sequencer_gates.v
file mkdir [file dirname $output]

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top sequencer rtl/sequencer.sv

# SYNTHESIS
synth -top sequencer -flatten -nofsm
# The power-gating cells and probes are not for ordinary logic.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $build/sequencer/sequencer_stat.txt stat -liberty $liberty

# CLOCK STRUCTURE
# CLK may reach the flip-flops only through the one and2 with ENABLE and then the idle clock
# gate, and ENABLE is the only reset. The gate's latch sees CLK only through the and2, because
# the sleep current budget has room for neither a latch on CLK nor a synchroniser.
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__sdl* t:sky130_fd_sc_hd__edf* t:sky130_fd_sc_hd__sdf*
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_*
select -assert-count 1 w:CLK %co1 c:* %i
select -assert-count 1 w:CLK {%co1:+[A]} t:sky130_fd_sc_hd__and2_* %i
select -assert-count 1 w:CLK %co1 c:* %i {%co1:+[X]} w:* %i %co1 c:* %i
select -assert-count 1 w:CLK %co1 c:* %i {%co1:+[X]} w:* %i {%co1:+[CLK]} t:sky130_fd_sc_hd__dlclkp_* %i
select -assert-count 1 w:ENABLE {%co1:+[B]} t:sky130_fd_sc_hd__and2_* %i
select -assert-count 1 t:sky130_fd_sc_hd__df* {%ci1:+[CLK]} w:* %i
select -assert-count 1 t:sky130_fd_sc_hd__df* {%ci1:+[CLK]} w:* %i {%ci1:+[GCLK]} t:sky130_fd_sc_hd__dlclkp_* %i
select -assert-count 1 t:sky130_fd_sc_hd__df* {%ci1:+[RESET_B,SET_B]} w:* %i
select -assert-count 1 t:sky130_fd_sc_hd__df* {%ci1:+[RESET_B,SET_B]} w:ENABLE %i
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dfrtp_* t:sky130_fd_sc_hd__dfstp_* %u %d

# WRITE
write_verilog -noattr -noexpr -nohex -nodec $output
