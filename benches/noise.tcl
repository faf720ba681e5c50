source [file join [file dirname [info script]] .. scripts loop_bench.tcl]

# No .option klu in any deck here: KLU breaks .noise.

# range, RANGE level, next stage's current, spectrum sweep
set ranges {
    high 1 20u 3e6 80e6
    low 0 5u 0.75e6 20e6
}
set codes {0 16 31}
set points 200                          ;# per decade, spectra
set band_points 1000                    ;# per decade, integrals

# The .noise input is one source through an ideal balun, so the input-referred figures
# are per volt of differential drive. The 50 ohm source resistors stay.
set balun {Vin drive 0 dc 0 ac 1
Einp inp_s vcm drive 0 0.5
Einn inn_s vcm drive 0 -0.5}

proc read_columns {path} {
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] >= 3} { lappend rows [lrange $line 0 2] }
    }
    close $handle
    if {[llength $rows] < 10} { loop_bench::fail "$path: too few points" }
    return $rows
}

proc read_totals {path} {
    set handle [open $path]
    set totals {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set totals $name $value
        }
    }
    close $handle
    if {![dict exists $totals onoise_total]} { loop_bench::fail "$path: no onoise_total" }
    return $totals
}

# log-log interpolation of column COLUMN at frequency F
proc interpolate {rows column f} {
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        set f1 [lindex $row 0]
        set f2 [lindex $next 0]
        if {$f >= $f1 && $f <= $f2} {
            set y1 [lindex $row $column]
            set y2 [lindex $next $column]
            set t [expr {log($f / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($y1) + $t * (log($y2) - log($y1)))}]
        }
    }
    loop_bench::fail "$f Hz is outside the sweep"
}

# Centre as in biquad_sweep: geometric mean of the -3 dB points of |H| = onoise / inoise.
proc centre {rows} {
    set gains {}
    foreach row $rows { lappend gains [expr {[lindex $row 1] / [lindex $row 2]}] }
    set peak [tcl::mathfunc::max {*}$gains]
    set edge [expr {$peak / sqrt(2)}]
    set rise ""
    set fall ""
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set g1 [lindex $gains $index-1]
        set g2 [lindex $gains $index]
        set f1 [lindex $rows $index-1 0]
        set f2 [lindex $rows $index 0]
        if {$rise eq "" && $g1 < $edge && $g2 >= $edge} {
            set rise [expr {$f1 + ($edge - $g1) / ($g2 - $g1) * ($f2 - $f1)}]
        } elseif {$rise ne "" && $fall eq "" && $g1 >= $edge && $g2 < $edge} {
            set fall [expr {$f1 + ($g1 - $edge) / ($g1 - $g2) * ($f2 - $f1)}]
        }
    }
    if {$rise eq "" || $fall eq ""} { loop_bench::fail "no -3 dB points in the sweep" }
    return [list [expr {sqrt($rise * $fall)}] [expr {sqrt($rise * $fall) / ($fall - $rise)}] $peak $rise $fall]
}

# SEED
set folder [loop_bench::setting SIGNOFF_DIR]
foreach old [glob -nocomplain -directory $folder seed_*.txt spectrum_*.txt totals_*.txt] { file delete $old }

set selects {}
foreach {range level next_ib start stop} $ranges {
    dict set selects $range "alter erange gain = $level\nalter inext dc = $next_ib\n"
}
set control ""
dict for {range select} $selects { append control $select "op\nwrnodev seed_$range.txt\n" }
loop_bench::run seed [loop_bench::compose benches/biquad_ac.sp ".option noopiter" $control]

# NOISE DECKS
# The output noise is integrated between the measured -3 dB points (f0 +/- f0/(2Q)), the
# band of a tone at f0. A fixed band per range would not follow f0, which moves by up to
# 40 % over the corners, and would then mostly measure where the skirts fall.
proc noise_deck {range name control} {
    set folder [loop_bench::setting SIGNOFF_DIR]
    set text [loop_bench::compose benches/biquad_ac.sp [loop_bench::nodesets [file join $folder seed_$range.txt]] $control]
    if {[regsub -line {^Vinp .*\nVinn .*$} $text $::balun text] != 1} { loop_bench::fail "no Vinp and Vinn in benches/biquad_ac.sp" }
    set log [loop_bench::run $name $text]
    puts "${name}_gmin_stepped = [regexp -all {Starting dynamic gmin stepping} $log]"
}

proc select_code {code} {
    set lines ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append lines "alter ecode$bit gain = [expr {($code >> $bit) & 1}]\n"
    }
    return $lines
}

foreach {range level next_ib start stop} $ranges {
    set control "[dict get $selects $range]set wr_singlescale\n"
    foreach code $codes {
        append control [select_code $code] "noise v(outp,outn) vin dec $points $start $stop\n"
        append control "setplot noise1\nwrdata spectrum_${range}_$code.txt onoise_spectrum inoise_spectrum\ndestroy all\n"
    }
    noise_deck $range spectra_$range $control

    set control [dict get $selects $range]
    foreach code $codes {
        set rows [read_columns [file join $folder spectrum_${range}_$code.txt]]
        dict set centres $range $code [centre $rows]
        lassign [dict get $centres $range $code] f0 q peak rise fall
        append control [select_code $code] "noise v(outp,outn) vin dec $band_points $rise $fall 1\n"
        append control "print all > totals_${range}_$code.txt\ndestroy all\n"
    }
    noise_deck $range band_$range $control

    # FIGURES
    foreach code $codes {
        set rows [read_columns [file join $folder spectrum_${range}_$code.txt]]
        lassign [dict get $centres $range $code] f0 q peak rise fall
        set totals [read_totals [file join $folder totals_${range}_$code.txt]]
        set out_rms [dict get $totals onoise_total]
        set name ${range}_code$code
        puts [format "%s_f0_mhz = %.4f" $name [expr {$f0 / 1e6}]]
        puts [format "%s_q = %.3f" $name $q]
        puts [format "%s_peak_gain_db = %.3f" $name [expr {20 * log10($peak)}]]
        puts [format "%s_out_nv_per_rthz = %.3f" $name [expr {[interpolate $rows 1 $f0] * 1e9}]]
        puts [format "%s_in_nv_per_rthz = %.3f" $name [expr {[interpolate $rows 2 $f0] * 1e9}]]
        puts [format "%s_out_uv_rms = %.3f" $name [expr {$out_rms * 1e6}]]
        if {$range ne "high" || $code != 16} { continue }

        puts [format "%s_dynamic_range_db = %.2f" $name [expr {20 * log10(0.05 / sqrt(2) / $out_rms)}]]

        # ngspice names a device's total onoise_total_R or onoise_total.M, and each of its
        # generators that name with one more field, so a total is any name that another
        # name extends.
        set devices {}
        dict for {key value} $totals {
            foreach separator {. _} {
                set parent [string range $key 0 [string last $separator $key]-1]
                if {$parent ne "onoise_total" && [string match onoise_total* $parent] && [dict exists $totals $parent]} {
                    dict set devices [string range $parent 13 end] [dict get $totals $parent]
                }
            }
        }
        set power 0.0
        dict for {device value} $devices { set power [expr {$power + $value * $value}] }
        puts [format "devices: %d, their sum %.2f %% of the output noise power" [dict size $devices] [expr {100 * $power / ($out_rms * $out_rms)}]]

        # The res_high_po of the bias cell (rhead and rbody in each) must make noise: known-here.
        set bias_power 0.0
        set bias_count 0
        set bias_silent 0
        dict for {device value} $devices {
            if {![string match r.xbias.* $device]} { continue }
            incr bias_count
            if {$value <= 0} { incr bias_silent }
            set bias_power [expr {$bias_power + $value * $value}]
        }
        if {$bias_count == 0 || $bias_silent > 0} { loop_bench::fail "bias resistors: $bias_count among the noise sources, $bias_silent silent" }
        puts "bias resistor elements: $bias_count, silent $bias_silent"
        puts [format "%s_bias_resistors_uv_rms = %.4f" $name [expr {sqrt($bias_power) * 1e6}]]

        # shares by block: each OTA of the biquad, the arrays, the bias cell, the rest
        set blocks {}
        dict for {device value} $devices {
            set path [split $device .]
            if {[llength $path] < 2} {
                set block [lindex $path 0]
            } elseif {[lindex $path 1] eq "xdut" && [llength $path] > 3} {
                set block xdut.[lindex $path 2]
            } else {
                set block [lindex $path 1]
            }
            if {![dict exists $blocks $block]} { dict set blocks $block 0.0 }
            dict set blocks $block [expr {[dict get $blocks $block] + $value * $value}]
        }
        puts "shares of the output noise power by block, $name:"
        foreach {block value} [lsort -stride 2 -index 1 -real -decreasing $blocks] {
            if {$value / ($out_rms * $out_rms) < 0.001} { break }
            puts [format "  %-20s %5.1f %%" $block [expr {100 * $value / ($out_rms * $out_rms)}]]
        }

        puts [format "largest contributors, %s, %.4g to %.4g Hz (uV rms, share of power):" $name $rise $fall]
        set sorted [lsort -stride 2 -index 1 -real -decreasing $devices]
        foreach {device value} [lrange $sorted 0 23] {
            regsub {\.msky130_fd_pr__(\S+)$} $device { (\1)} device
            puts [format "  %-44s %8.3f  %5.1f %%" $device [expr {$value * 1e6}] [expr {100 * $value * $value / ($out_rms * $out_rms)}]]
        }
    }
}
