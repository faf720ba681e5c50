source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] .. scripts biquad_sweep.tcl]
source [file join [file dirname [info script]] .. scripts twotone.tcl]

set codes {}
for {set code 0} {$code < 32} {incr code} { lappend codes $code }

# MODEL
set measured [model::characterise]
set nodes [model::nodes $measured $codes]
lassign [model::build $measured $nodes] characterised centres

# TRANSISTORS
biquad_sweep::run
set transistors [model::centres bp [dict create high $codes low $codes] transistors]

# AGREEMENT
model::print_parameters $characterised
foreach range {high low} {
    foreach code $codes {
        lassign [dict get $centres $range $code] f0 q
        lassign [dict get $transistors $range $code] f0_transistors q_transistors
        puts [format "f0_error_pct = %.3f" [expr {100 * abs($f0 - $f0_transistors) / $f0_transistors}]]
    }
    foreach code {0 31} end {top bottom} {
        lassign [dict get $centres $range $code] f0 q
        lassign [dict get $transistors $range $code] f0_transistors q_transistors
        puts [format "%s_f0_%s_mhz = %.4f" $range $end [expr {$f0 / 1e6}]]
        puts [format "%s_f0_%s_transistors_mhz = %.4f" $range $end [expr {$f0_transistors / 1e6}]]
        puts [format "%s_q_%s = %.3f" $range $end $q]
        puts [format "%s_q_%s_transistors = %.3f" $range $end $q_transistors]
        puts [format "q_error_pct = %.2f" [expr {100 * abs($q - $q_transistors) / $q_transistors}]]
    }
}

# TWO TONES
# at code 16 of the high range, 0.5 MHz either side of the transistors' centre
set centre [lindex [dict get $transistors high 16] 0]
puts [format "two_tone_centre_mhz = %.4f" [expr {$centre / 1e6}]]
set im3 [model::two_tone $characterised [dict get $nodes high 16] $centre {0.01 0.02 0.05 0.1}]
foreach {level products} $im3 {
    set name [expr {$level == 0.05 ? "im3_dbc" : "im3_[expr {round($level * 1e3)}]mv_dbc"}]
    foreach value $products { puts [format "%s = %.2f" $name $value] }
}
