source [file join [file dirname [info script]] loop_bench.tcl]
source [file join [file dirname [info script]] bandpass.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi build/model/gm_cell.osdi

    # cell of the model, suffix of its port sources in benches/model_char.sp
    variable cells {g1 1 gq q g2 2 g3 3 next n}

    # RANGE level, next stage's current, band, frequency of the node measurement, sweep
    variable ranges {
        high {level 1 next_ib 20u bottom 10e6 top 25e6 nodes 16e6 start 2e6 stop 100e6}
        low {level 0 next_ib 5u bottom 2.5e6 top 6.25e6 nodes 4e6 start 0.5e6 stop 25e6}
    }

    # differential input of the DC sweep, V
    variable dc_span 0.15
    variable dc_step 0.025
}

# COMPLEX NUMBERS
# A complex value is a list {re im}.
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by a zero admittance" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Columns of a wrdata file with one scale column and $count complex vectors, as a list of
# {scale {re im} {re im} ...} rows.
proc model::complex_rows {path count} {
    set rows {}
    foreach row [wrdata::read_rows $path [expr {1 + 2 * $count}]] {
        set values [list [lindex $row 0]]
        for {set k 0} {$k < $count} {incr k} {
            lappend values [lrange $row [expr {1 + 2 * $k}] [expr {2 + 2 * $k}]]
        }
        lappend rows $values
    }
    if {![llength $rows]} { error "$path: no rows" }
    return $rows
}

# FITS
# Least squares of y = a1 x + a3 x^3 + a5 x^5 on the odd part of a sweep that is
# symmetric about zero: {x y} pairs, every x matched by -x. Returns {a1 a3 a5}.
proc model::odd_fit {points} {
    # points are paired on a grid of a millionth of the span, which absorbs the
    # rounding of a swept source (-7e-17 for 0)
    set span 0.0
    foreach point $points { set span [expr {max($span, abs([lindex $point 0]))}] }
    if {$span == 0} { error "the sweep has no span" }
    set table [dict create]
    foreach point $points {
        lassign $point x y
        dict set table [expr {round($x / $span * 1e6)}] [list $x $y]
    }
    set sums [lrepeat 3 [lrepeat 4 0.0]]
    set used 0
    dict for {key point} $table {
        lassign $point x y
        if {$key <= 0} continue
        if {![dict exists $table [expr {-$key}]]} { error "the sweep is not symmetric: no point at [expr {-$x}]" }
        set odd [expr {($y - [lindex [dict get $table [expr {-$key}]] 1]) / 2.0}]
        set basis [list $x [expr {$x ** 3}] [expr {$x ** 5}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset sums $i 3 [expr {[lindex $sums $i 3] + [lindex $basis $i] * $odd}]
        }
        incr used
    }
    if {$used < 3} { error "fewer than three points on each side of zero" }
    return [solve $sums]
}

# Gauss-Jordan elimination with partial pivoting on an augmented matrix.
proc model::solve {matrix} {
    set n [llength $matrix]
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        if {[lindex $matrix $pivot $c] == 0} { error "singular fit" }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {double([lindex $matrix $r $c]) / [lindex $matrix $c $c]}]
            for {set k $c} {$k <= $n} {incr k} {
                lset matrix $r $k [expr {[lindex $matrix $r $k] - $factor * [lindex $matrix $c $k]}]
            }
        }
    }
    set solution {}
    for {set r 0} {$r < $n} {incr r} { lappend solution [expr {double([lindex $matrix $r $n]) / [lindex $matrix $r $r]}] }
    return $solution
}

# One transconductor from its port admittances over frequency and its DC transfer.
# Each of $input, $output and $common holds {f Y} pairs, f in Hz and Y complex, per side:
# Y21 (differential output current over differential input), Y11 and Y22 under
# differential drive, and the output admittance under a common drive. $transfer holds
# {vd id} pairs. Inside the band from $bottom to $top, the excess phase is fitted as
# -w tau by least squares, gm as |Y21| with that one pole (or zero) divided out, and go,
# cin and cout as the band's mean; gcm is taken at the lowest frequency.
proc model::transconductor {input output common transfer bottom top} {
    set pi [expr {acos(-1)}]
    foreach name {input output} {
        set $name [lmap row [set $name] {
            set f [lindex $row 0]
            if {$f < $bottom / 1.05 || $f > $top * 1.05} continue
            set row
        }]
    }
    if {[llength $input] < 2} { error "fewer than two frequencies between $bottom and $top Hz" }
    if {[llength $output] < 2} { error "fewer than two output admittances between $bottom and $top Hz" }

    set numerator 0.0
    set denominator 0.0
    foreach row $input {
        lassign $row f y21
        lassign $y21 re im
        if {$re <= 0} { error "Y21 is not a positive transconductance at $f Hz: $re" }
        set w [expr {2 * $pi * $f}]
        set lag [expr {-atan2($im, $re)}]
        set numerator [expr {$numerator + $w * $lag}]
        set denominator [expr {$denominator + $w * $w}]
    }
    set tau [expr {$numerator / $denominator}]

    set gm 0.0
    set cin 0.0
    foreach row $input {
        lassign $row f y21 y11
        set w [expr {2 * $pi * $f}]
        set stretch [expr {sqrt(1 + ($w * $tau) ** 2)}]
        if {$tau < 0} { set stretch [expr {1 / $stretch}] }
        set gm [expr {$gm + hypot([lindex $y21 0], [lindex $y21 1]) * $stretch}]
        set cin [expr {$cin + [lindex $y11 1] / $w}]
    }
    set gm [expr {$gm / [llength $input]}]
    set cin [expr {$cin / [llength $input]}]

    # The input's loss grows as w^2, as a capacitor's with a resistance in series:
    # Re(Y11) = w^2 rin cin^2, fitted by least squares. The cell takes 1 ohm or more,
    # which is nothing against 1 / (w cin).
    set numerator 0.0
    set denominator 0.0
    foreach row $input {
        lassign $row f y21 y11
        set w2 [expr {(2 * $pi * $f) ** 2}]
        set numerator [expr {$numerator + $w2 * [lindex $y11 0]}]
        set denominator [expr {$denominator + $w2 * $w2}]
    }
    set rin [expr {$cin > 0 ? max(1.0, $numerator / $denominator / ($cin * $cin)) : 1.0}]

    set go 0.0
    set cout 0.0
    foreach row $output {
        lassign $row f y22
        set w [expr {2 * $pi * $f}]
        set go [expr {$go + [lindex $y22 0]}]
        set cout [expr {$cout + [lindex $y22 1] / $w}]
    }
    set go [expr {$go / [llength $output]}]
    set cout [expr {$cout / [llength $output]}]

    set gcm [lindex [lsort -real -index 0 $common] 0 1 0]
    lassign [odd_fit $transfer] a1 a3
    if {$a1 <= 0} { error "the DC transfer falls with the input: slope $a1" }
    return [dict create gm $gm g3 [expr {$gm * $a3 / $a1}] go $go gcm $gcm cin $cin rin $rin cout $cout tau $tau]
}

# CHARACTERISATION
# Runs benches/model_char.sp in each range. Returns {range {vcm V cells {cell {input
# output common transfer}}}}, the lists that model::transconductor takes.
proc model::characterise {} {
    variable cells
    variable ranges
    variable dc_span
    variable dc_step
    set folder [loop_bench::setting SIGNOFF_DIR]
    foreach old [glob -nocomplain -directory $folder char_*.txt] { file delete $old }

    set currents {}
    dict for {cell suffix} $cells { lappend currents i(vip$suffix) i(vop$suffix) i(von$suffix) }
    set currents [join $currents]
    set selects {}
    dict for {range setting} $ranges {
        dict set selects $range "set range = $range\nalter erange gain = [dict get $setting level]\nalter inext dc = [dict get $setting next_ib]\n"
    }
    set body "set wr_singlescale\nop\nwrdata char_{\$range}_op.txt v(vcm)\n"
    foreach drive {vd vo vc} {
        append body "alter $drive acmag = 1\nac dec 20 1e5 1e8\nwrdata char_{\$range}_$drive.txt $currents\nalter $drive acmag = 0\n"
    }
    append body "dc vd -$dc_span $dc_span $dc_step\nwrdata char_{\$range}_dc.txt $currents\n"
    loop_bench::seeded benches/model_char.sp "" $selects char $body ports

    set count [expr {3 * [dict size $cells]}]
    set result {}
    dict for {range setting} $ranges {
        set op [wrdata::read_rows [file join $folder char_${range}_op.txt] 2]
        if {[llength $op] != 1} { loop_bench::fail "char_${range}_op.txt: expected one operating point" }
        dict set result $range vcm [lindex $op 0 1]

        foreach drive {vd vo vc} {
            set rows($drive) [complex_rows [file join $folder char_${range}_$drive.txt] $count]
        }
        set dc [wrdata::read_rows [file join $folder char_${range}_dc.txt] [expr {1 + $count}]]

        set index 0
        dict for {cell suffix} $cells {
            set input {}
            set output {}
            set common {}
            set transfer {}
            foreach row $rows(vd) {
                set f [lindex $row 0]
                set y11 [lindex $row [expr {1 + $index}]]
                set p [lindex $row [expr {2 + $index}]]
                set n [lindex $row [expr {3 + $index}]]
                set y21 [list [expr {[lindex $n 0] - [lindex $p 0]}] [expr {[lindex $n 1] - [lindex $p 1]}]]
                lappend input [list $f $y21 [list [expr {2 * [lindex $y11 0]}] [expr {2 * [lindex $y11 1]}]]]
            }
            foreach row $rows(vo) {
                set p [lindex $row [expr {2 + $index}]]
                lappend output [list [lindex $row 0] [list [expr {2 * [lindex $p 0]}] [expr {2 * [lindex $p 1]}]]]
            }
            foreach row $rows(vc) {
                lappend common [list [lindex $row 0] [lindex $row [expr {2 + $index}]]]
            }
            foreach row $dc {
                lappend transfer [list [lindex $row 0] [expr {[lindex $row [expr {3 + $index}]] - [lindex $row [expr {2 + $index}]]}]]
            }
            dict set result $range cells $cell [list $input $output $common $transfer]
            incr index 3
        }
    }
    return $result
}

# Every cell's parameters over a band of each range, {range {bottom top}}. Returns
# {range {vcm V cells {cell params}}}.
proc model::fit {measured bands} {
    set result {}
    dict for {range entry} $measured {
        dict set result $range vcm [dict get $entry vcm]
        lassign [dict get $bands $range] bottom top
        dict for {cell lists} [dict get $entry cells] {
            lassign $lists input output common transfer
            if {[catch {transconductor $input $output $common $transfer $bottom $top} params]} {
                loop_bench::fail "$cell, $range range: $params"
            }
            dict set result $range cells $cell $params
        }
    }
    return $result
}

# The model in two passes: fitted first over the range's nominal band, then over the band
# from its own f0 at code 31 to its f0 at code 0, which moves with the corner. Returns
# {characterised centres}.
proc model::build {measured nodes} {
    variable ranges
    set bands {}
    dict for {range setting} $ranges { dict set bands $range [list [dict get $setting bottom] [dict get $setting top]] }
    set characterised [fit $measured $bands]
    set ends [dict map {range entry} $nodes { dict filter $entry key 0 31 }]
    set centres [sweep $characterised $ends]
    dict for {range setting} $ranges {
        dict set bands $range [list [lindex [dict get $centres $range 31] 0] [lindex [dict get $centres $range 0] 0]]
    }
    set characterised [fit $measured $bands]
    return [list $characterised [sweep $characterised $nodes]]
}

# NODES
# The biquad without its OTAs: every capacitor, switch and wire load that spice/biquad.spice
# puts on V1 and V2, with V2P and V2N brought out as ports.
proc model::nodes_netlist {} {
    variable root
    lassign [cut_loop::read_subckt [file join $root spice biquad.spice] biquad] header body
    set kept {}
    set dropped 0
    foreach line $body {
        lassign [cut_loop::element [cut_loop::words $line]] kind nodes cell
        if {$kind eq "call" && [string tolower $cell] in {ota ota_q}} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$dropped != 4} { error "spice/biquad.spice: expected four OTAs, found $dropped" }
    set ports [lrange $header 2 end]
    return ".subckt biquad_nodes [join $ports] V2P V2N\n[join $kept \n]\n.ends biquad_nodes\n"
}

# Each node's capacitance outside the OTAs at each code, as one capacitor and its series
# resistance taken from the admittance at the range's node frequency.
# Returns {range {code {c1 r1 c2 r2}}}.
proc model::nodes {characterised codes} {
    variable ranges
    set folder [loop_bench::setting SIGNOFF_DIR]
    foreach old [glob -nocomplain -directory $folder nodes_*.txt] { file delete $old }
    if {[catch {nodes_netlist} text]} { loop_bench::fail $text }
    loop_bench::write_file [file join $folder biquad_nodes.spice] $text

    set control "set wr_singlescale\nset appendwrite\n"
    dict for {range setting} $ranges {
        set f [dict get $setting nodes]
        append control "alter vvcm dc = [dict get $characterised $range vcm]\n"
        foreach code $codes {
            for {set bit 0} {$bit < 5} {incr bit} {
                append control "alter ecode$bit gain = [expr {($code >> $bit) & 1}]\n"
            }
            append control "ac lin 1 $f $f\nwrdata nodes_$range.txt i(v1p) i(v1n) i(v2p) i(v2n)\ndestroy all\n"
        }
    }
    append control "unset appendwrite\n"
    loop_bench::run nodes [loop_bench::compose benches/model_nodes.sp ".include \"[file join $folder biquad_nodes.spice]\"\n.option klu" $control]

    set pi [expr {acos(-1)}]
    set result {}
    dict for {range setting} $ranges {
        set rows [complex_rows [file join $folder nodes_$range.txt] 4]
        if {[llength $rows] != [llength $codes]} { loop_bench::fail "nodes_$range.txt: [llength $rows] rows for [llength $codes] codes" }
        foreach code $codes row $rows {
            set w [expr {2 * $pi * [lindex $row 0]}]
            set values {}
            foreach {p n} [lrange $row 1 end] {
                set c 0.0
                set r 0.0
                foreach current [list $p $n] drive {0.5 -0.5} {
                    if {[catch {cdiv [list $drive 0] $current} z]} { loop_bench::fail "nodes, $range range, code $code: $z" }
                    set c [expr {$c - 0.5 / ($w * [lindex $z 1])}]
                    set r [expr {$r + 0.5 * [lindex $z 0]}]
                }
                if {$c <= 0 || $r < 0} { loop_bench::fail "nodes, $range range, code $code: not a capacitor ($c F, $r ohm)" }
                lappend values $c $r
            }
            dict set result $range $code $values
        }
    }
    return $result
}

# MODEL DECKS
proc model::cards {characterised range} {
    set text {}
    dict for {cell params} [dict get $characterised $range cells] {
        append text ".model ${cell}_cell gm_cell"
        dict for {name value} $params { append text [format " %s=%.6g" $name $value] }
        append text [format " vcm=%.6g\n" [dict get $characterised $range vcm]]
    }
    return $text
}

# The model biquad in the fixture of benches/biquad_ac.sp: 50 ohm sources, the next
# stage's input and its 2 pF loads, 30 fF of routing.
proc model::deck {title characterised range sources control} {
    variable root
    variable osdi
    set path [file join $root $osdi]
    if {![file readable $path]} { loop_bench::fail "cannot read $path: run make model" }
    set text "$title\n.include \"[file join $root model biquad_model.spice]\"\n"
    append text [cards $characterised $range]
    append text [string trim $sources] \n
    append text "Rinp inp_s inp 50\nRinn inn_s inn 50\n"
    append text "Xmodel inp inn outp outn v2p v2n biquad_model\n"
    append text "Nnext outp outn nextp nextn next_cell\nCnextp nextp 0 2p\nCnextn nextn 0 2p\n"
    append text "Crp outp 0 30f\nCrn outn 0 30f\n"
    append text ".control\npre_osdi $path\nset num_threads=1\n[string trimright $control]\n.endc\n.end\n"
    return $text
}

proc model::set_nodes {values} {
    lassign $values c1 r1 c2 r2
    set text {}
    foreach side {p n} {
        append text "alter @c.xmodel.c1$side\[capacitance\] = $c1\n"
        append text "alter @r.xmodel.r1$side\[resistance\] = $r1\n"
        append text "alter @c.xmodel.c2$side\[capacitance\] = $c2\n"
        append text "alter @r.xmodel.r2$side\[resistance\] = $r2\n"
    }
    return $text
}

# Centre frequency and Q from the responses PREFIX_RANGE_CODE.txt of a run folder.
# Returns {range {code {f0 q}}}.
proc model::centres {prefix codes label} {
    set folder [loop_bench::setting SIGNOFF_DIR]
    set result {}
    dict for {range codes_of_range} $codes {
        foreach code $codes_of_range {
            set path [file join $folder ${prefix}_${range}_$code.txt]
            if {[catch {bandpass::centre [bandpass::read_response $path]} centre]} { loop_bench::fail "$label, $range range, code $code: $centre" }
            dict set result $range $code [lrange $centre 0 1]
        }
    }
    return $result
}

# Centre frequency and Q of the model at each code of $nodes. Returns {range {code {f0 q}}}.
proc model::sweep {characterised nodes} {
    variable ranges
    set folder [loop_bench::setting SIGNOFF_DIR]
    foreach old [glob -nocomplain -directory $folder model_bp_*.txt] { file delete $old }
    set sources "Vinp inp_s 0 dc 0 ac 0.5\nVinn inn_s 0 dc 0 ac 0.5 180"
    set codes {}
    dict for {range setting} $ranges {
        set control "set wr_singlescale\n"
        dict for {code values} [dict get $nodes $range] {
            append control [set_nodes $values]
            append control "ac dec 200 [dict get $setting start] [dict get $setting stop]\n"
            append control "let response = v(outp) - v(outn)\nwrdata model_bp_${range}_$code.txt response\ndestroy all\n"
        }
        loop_bench::run model_$range [deck "model_$range: the Verilog-A biquad, $range range" $characterised $range $sources $control]
        dict set codes $range [dict keys [dict get $nodes $range]]
    }
    return [centres model_bp $codes model]
}

# Two tones of $level volts each (peak, differential), 0.5 MHz either side of $centre, at one
# code of the high range. The model settles for 1.5 us, and the window is the next 2 us, one
# period of the 0.5 MHz grid. Returns {level {lower upper}} in dBc.
proc model::two_tone {characterised values centre levels} {
    set folder [loop_bench::setting SIGNOFF_DIR]
    set low [expr {$centre - 0.5e6}]
    set high [expr {$centre + 0.5e6}]
    set sources "Vinp_a inp_a 0 dc 0 sin(0 0 $low)\nVinp_b inp_s inp_a dc 0 sin(0 0 $high)\n"
    append sources "Vinn_a inn_a 0 dc 0 sin(0 0 $low)\nVinn_b inn_s inn_a dc 0 sin(0 0 $high)\n"
    append sources ".option reltol=1e-5\n"
    set control "set wr_singlescale\n[set_nodes $values]"
    foreach level $levels {
        set half [expr {$level / 2.0}]
        append control "alter @vinp_a\[sin\] = \[ 0 $half $low \]\nalter @vinp_b\[sin\] = \[ 0 $half $high \]\n"
        append control "alter @vinn_a\[sin\] = \[ 0 -$half $low \]\nalter @vinn_b\[sin\] = \[ 0 -$half $high \]\n"
        append control "tran 0.1n 3.5u 0 0.1n\nlet vout = v(outp) - v(outn)\n"
        append control "wrdata model_tran_[expr {round($level * 1e3)}]mv.txt vout\ndestroy all\n"
    }
    loop_bench::run model_tran [deck "model_tran: two tones through the Verilog-A biquad" $characterised high $sources $control]

    set result {}
    foreach level $levels {
        set path [file join $folder model_tran_[expr {round($level * 1e3)}]mv.txt]
        if {[catch {twotone::im3_dbc [twotone::amplitudes $path $low $high 1.5e-6 3.5e-6]} im3]} { loop_bench::fail "two tones of $level V: $im3" }
        dict set result $level $im3
    }
    return $result
}

# REPORT
proc model::print_parameters {characterised} {
    dict for {range entry} $characterised {
        puts [format "%s_vcm_v = %.4f" $range [dict get $entry vcm]]
        dict for {cell params} [dict get $entry cells] {
            puts [format "%s_%s_gm_us = %.3f" $range $cell [expr {[dict get $params gm] * 1e6}]]
            puts [format "%s_%s_go_us = %.4f" $range $cell [expr {[dict get $params go] * 1e6}]]
            puts [format "%s_%s_g3_ua_per_v3 = %.2f" $range $cell [expr {[dict get $params g3] * 1e6}]]
            puts [format "%s_%s_cin_ff = %.2f" $range $cell [expr {[dict get $params cin] * 1e15}]]
            puts [format "%s_%s_rin_kohm = %.3f" $range $cell [expr {[dict get $params rin] / 1e3}]]
            puts [format "%s_%s_cout_ff = %.2f" $range $cell [expr {[dict get $params cout] * 1e15}]]
            puts [format "%s_%s_tau_ps = %.2f" $range $cell [expr {[dict get $params tau] * 1e12}]]
        }
    }
}
