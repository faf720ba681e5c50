source [file join [file dirname [info script]] .. scripts loop_bench.tcl]

# CUT AT THE CASCODE GATES
foreach cell {ota ota_q} {
    loop_bench::cut $cell ${cell}_cut_bn ncas_gp ncas_gn
    loop_bench::cut $cell ${cell}_cut_bp pcas_gp pcas_gn
}

# RUN
# four loops, differential and CM, in both ranges
loop_bench::simulate benches/booster_loop.sp
loop_bench::margins {pm_high_deg 8 pm_low_deg 8}
