source [file join [file dirname [info script]] .. scripts biquad_sweep.tcl]
source [file join [file dirname [info script]] .. scripts bandpass.tcl]

biquad_sweep::run
if {[catch {bandpass::main [loop_bench::setting SIGNOFF_DIR]} message]} { loop_bench::fail "bandpass: $message" }
