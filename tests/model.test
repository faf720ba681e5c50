package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set pi [expr {acos(-1)}]

proc sweep {a1 a3 a5 {offset 0.0}} {
    set points {}
    for {set k -6} {$k <= 6} {incr k} {
        set x [expr {$k * 0.025}]
        lappend points [list $x [expr {$offset + $a1 * $x + $a3 * $x ** 3 + $a5 * $x ** 5}]]
    }
    return $points
}

# Admittances of a cell with gm, one pole at tau, go, cout, cin with rin in series.
proc cell_lists {gm tau go cout cin rin gcm} {
    global pi
    set input {}
    set output {}
    set common {}
    foreach f {1e5 1e6 2.5e6 4e6 6.3e6 1e7 1.58e7 2.5e7 4e7} {
        set w [expr {2 * $pi * $f}]
        set d [expr {1 + ($w * $tau) ** 2}]
        set y21 [list [expr {$gm / $d}] [expr {-$gm * $w * $tau / $d}]]
        set e [expr {1 + ($w * $rin * $cin) ** 2}]
        set y11 [list [expr {$w * $w * $rin * $cin * $cin / $e}] [expr {$w * $cin / $e}]]
        lappend input [list $f $y21 $y11]
        lappend output [list $f [list $go [expr {$w * $cout}]]]
        lappend common [list $f [list $gcm 0.0]]
    }
    return [list $input $output $common]
}

test odd-fit-known {odd polynomial recovered} -body {
    lassign [model::odd_fit [sweep 3e-4 -4.5e-3 2e-2]] a1 a3 a5
    list [format %.4g $a1] [format %.4g $a3] [format %.4g $a5]
} -result {0.0003 -0.0045 0.02}

test odd-fit-offset {an even part and an offset drop out} -body {
    set points [lmap p [sweep 3e-4 -4.5e-3 0 1e-6] { list [lindex $p 0] [expr {[lindex $p 1] + 0.01 * [lindex $p 0] ** 2}] }]
    lassign [model::odd_fit $points] a1 a3
    list [format %.4g $a1] [format %.4g $a3]
} -result {0.0003 -0.0045}

test odd-fit-rounded-zero {a swept source's rounding of zero pairs up} -body {
    set points [sweep 1e-4 -1e-3 0]
    lset points 6 0 -7.1e-17
    format %.4g [lindex [model::odd_fit $points] 0]
} -result 0.0001

test odd-fit-one-sided {a sweep with no negative side fails} -body {
    model::odd_fit [lrange [sweep 1e-4 0 0] 6 end]
} -returnCodes error -match glob -result {*not symmetric*}

test solve-known {three equations} -body {
    lmap v [model::solve {{2 1 0 5} {1 3 1 8} {0 1 4 13}}] { format %.6g $v }
} -result {2 1 3}

test transconductor-known {gm, pole, go, cin and rin recovered} -body {
    lassign [cell_lists 320e-6 60e-12 1e-6 137e-15 107e-15 7e3 50e-6] input output common
    set params [model::transconductor $input $output $common [sweep 320e-6 -4.8e-3 0] 10e6 25e6]
    set result [lmap name {gm tau go cout gcm g3} { format %.3g [dict get $params $name] }]
    # the series resistance lowers the apparent capacitance by 1 + (w rin cin)^2
    lappend result [format %.2g [dict get $params cin]] [format %.2g [dict get $params rin]]
} -result {0.00032 6e-11 1e-06 1.37e-13 5e-05 -0.0048 1.1e-13 7e+03}

test transconductor-lead {a leading phase gives a negative tau} -body {
    lassign [cell_lists 80e-6 -150e-12 1e-7 137e-15 107e-15 1 50e-6] input output common
    set params [model::transconductor $input $output $common [sweep 80e-6 -6e-4 0] 2.5e6 6.25e6]
    format %.3g [dict get $params tau]
} -match regexp -result {^-1\.[45]\d*e-10$}

test transconductor-inverted {a negative transconductance fails} -body {
    lassign [cell_lists -320e-6 0 1e-6 1e-13 1e-13 1 5e-5] input output common
    model::transconductor $input $output $common [sweep 320e-6 0 0] 10e6 25e6
} -returnCodes error -match glob -result {*not a positive transconductance*}

test transconductor-band {a band with one frequency in it fails} -body {
    lassign [cell_lists 320e-6 0 1e-6 1e-13 1e-13 1 5e-5] input output common
    model::transconductor $input $output $common [sweep 320e-6 0 0] 30e6 35e6
} -returnCodes error -match glob -result {*fewer than two*}

test nodes-netlist {the biquad without its four OTAs} -body {
    set text [model::nodes_netlist]
    list [regexp -all -line {^X.* ota(_q)?$} $text] [regexp {^\.subckt biquad_nodes .* V2P V2N\n} $text] \
        [regexp -line {^Xf2p v2p VSS sky130_fd_pr__cap_mim_m3_1} $text]
} -result {0 1 1}

test complex-rows-garbled {a garbled wrdata line fails} -setup {
    set path [makeFile "1e6 1 2 x 4\n" garbled.txt]
} -body {
    model::complex_rows $path 2
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
