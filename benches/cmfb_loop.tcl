source [file join [file dirname [info script]] .. scripts loop_bench.tcl]

# CUT AT THE CM SINK GATES
loop_bench::cut ota ota_cut_cm cm_ctrl
loop_bench::cut ota_q ota_q_cut_cm cm_ctrl

# BIQUAD ON THE CUT COPIES
loop_bench::lift spice/biquad.spice biquad biquad_cut_cm \
    Xg1=ota_q_cut_cm:cm_ctrl Xgq=ota_q_cut_cm:cm_ctrl Xg2=ota_cut_cm:cm_ctrl Xg3=ota_cut_cm:cm_ctrl

# RUN
# V1 and V2 node loops, and each OTA's loop alone, in both ranges
loop_bench::simulate benches/cmfb_loop.sp
loop_bench::margins {pm_high_deg 2 pm_low_deg 2}
