source [file join [file dirname [info script]] .. scripts model.tcl]

set measured [model::characterise]
set nodes [model::nodes $measured {0 31}]
lassign [model::build $measured $nodes] characterised centres

model::print_parameters $characterised
foreach range {high low} {
    lassign [dict get $centres $range 0] top q_top
    lassign [dict get $centres $range 31] bottom q_bottom
    puts [format "%s_f0_top_mhz = %.4f" $range [expr {$top / 1e6}]]
    puts [format "%s_f0_bottom_mhz = %.4f" $range [expr {$bottom / 1e6}]]
    puts [format "q_end = %.3f" $q_top]
    puts [format "q_end = %.3f" $q_bottom]
}
