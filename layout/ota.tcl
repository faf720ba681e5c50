set out build/layout
file mkdir $out
snap internal

# GEOMETRY
set pitch_extra 0.29  ;# the generator's source/drain column pitch is l + 0.29
set track_pitch 0.7   ;# metal 3 channel tracks
set gap 1.4           ;# between device boxes, over the n-well spacing
set row_clearance 1.0

proc grid {v} { return [expr {round($v * 200)}] }
proc um {v} { return [expr {$v / 200.0}] }
proc setbox {x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc cellbox {name} {
    select cell $name
    return [lmap v [box values] {um $v}]
}

proc snapped {v} { return [expr {round($v * 200) / 200.0}] }

# metal 1 to metal 2: KLayout wants the wider surround on two adjacent sides (via.5a)
proc via1 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    foreach layer {m1 m2} {
        rect $layer [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    setbox [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    sky130::via2_draw
}
proc via3 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    setbox [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    sky130::via3_draw
}

# STUBS
# Every terminal leaves its device on a vertical metal 2 stub towards the channel and lands
# on its own net's track there. Row 0 lies under the channel, row 1 over it.
proc stub {row net x y} {
    global stubs
    via1 $x $y
    lappend stubs [list $row $net $x $y]
}

# DEVICE PLACEMENT
array set cursor {0 0.0 1 0.0}
set row_base(0) 0.0

proc place {row name} {
    global cursor row_base gap
    set b [cellbox $name]
    if {$row == 0} {
        set dy [expr {$row_base(0) - [lindex $b 3]}]
    } else {
        set dy [expr {$row_base(1) - [lindex $b 1]}]
    }
    set dx [expr {$cursor($row) - [lindex $b 0]}]
    select cell $name
    if {$dx > 0} { move e [format %.3fum $dx] } elseif {$dx < 0} { move w [format %.3fum [expr {-$dx}]] }
    if {$dy > 0} { move n [format %.3fum $dy] } elseif {$dy < 0} { move s [format %.3fum [expr {-$dy}]] }
    set b [cellbox $name]
    set cursor($row) [expr {[lindex $b 2] + $gap}]
    return $b
}

# MOS device: terminals in schematic order (drain gate source body). Even columns are the
# source, so the outer columns of an even finger count are the source as in the schematic.
proc mos {row name type w l nf d g s b} {
    global pitch_extra dry
    if {$dry} { note $row $d $g $s $b; return }
    setbox 0 0 0 0
    # gate contacts and guard-ring metal on the channel side only
    set sides [expr {$row == 0 ? {viagt 100 botc 0} : {viagb 100 topc 0}}]
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w [expr {$w / double($nf)}] l $l nf $nf] $sides]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set bb [place $row $name]
    set side [expr {$row == 0 ? 1 : -1}]
    set fw [expr {$w / double($nf)}]
    set dx [expr {$l + $pitch_extra}]

    # without the far contact row the diffusion sits off the box centre, towards the far side
    set offset [expr {[string match p* $type] ? 0.18 : 0.155}]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 - $side * $offset}]

    set col0 [expr {$cx - $nf * $dx / 2.0}]
    set ycol [expr {$cy + $side * ($fw / 2.0 - 0.16)}]
    for {set k 0} {$k <= $nf} {incr k} {
        stub $row [expr {$k % 2 ? $d : $s}] [expr {$col0 + $k * $dx}] $ycol
    }

    # one metal 1 bar joins the gate contacts on the channel side
    set colN [expr {$col0 + $nf * $dx}]
    set y1 [expr {$cy + $side * ($fw / 2.0 + 0.16)}]
    set y2 [expr {$cy + $side * ($fw / 2.0 + 0.435)}]
    rect m1 [expr {$col0 + 0.05}] $y1 [expr {$colN + 0.63}] $y2
    stub $row $g [expr {$colN + 0.5}] [expr {($y1 + $y2) / 2.0}]

    stub $row $b [expr {$col0 - 0.55}] [expr {$cy + $side * ($fw / 2.0 + 0.8)}]
}

# Two devices of equal size as units A B B A, each given as {name drain gate source body}.
# The units are named with suffixes A and B, as in the schematic.
proc abba {row type w l first second} {
    lassign $first name_a d_a g_a s_a b_a
    lassign $second name_b d_b g_b s_b b_b
    mos $row ${name_a}A $type $w $l 1 $d_a $g_a $s_a $b_a
    mos $row ${name_b}A $type $w $l 1 $d_b $g_b $s_b $b_b
    mos $row ${name_b}B $type $w $l 1 $d_b $g_b $s_b $b_b
    mos $row ${name_a}B $type $w $l 1 $d_a $g_a $s_a $b_a
}

# Shorted dummy: every terminal on the body net.
proc dummy {row type w l net} {
    global ndummy
    mos $row dummy[incr ndummy] $type $w $l 1 $net $net $net $net
}

# res_high_po drawn as a snake with an even segment count, so both ends face the channel
# from row 1. Magic reads a snake 3.0 to 3.8 um shorter than nx times the segment, so each
# segment below is the one that extracts to the schematic's l.
proc res {name seg nx a b body} {
    global dry
    if {$dry} { note 1 $a $b $body; return }
    setbox 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $seg nx $nx snake 1 viagb 100]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    set bb [place 1 $name]
    set y0 [lindex $bb 1]
    # the ends are bare li, so each gets its own contact up to metal 1
    foreach {x net} [list [expr {[lindex $bb 0] + 1.005}] $a [expr {[lindex $bb 2] - 1.005}] $b] {
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 1.04}] [expr {$x + 0.13}] [expr {$y0 + 1.9}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 1.6}] [expr {$x + 0.085}] [expr {$y0 + 1.77}]
        stub 1 $net $x [expr {$y0 + 1.2}]
    }
    stub 1 $body [expr {[lindex $bb 0] + 0.265}] [expr {$y0 + 0.265}]
}

# MIM capacitors sit over row 1, above the devices placed just before them, and reach
# their tracks on metal 4.
proc mim {name size top bottom} {
    global mims mim_cursor dry cursor
    if {$dry} { note 1 $top $bottom; return }
    set x0 [expr {max($mim_cursor, max($cursor(0), $cursor(1)) - $size - 6.0)}]
    lappend mims [list $name $size $top $bottom $x0]
    set mim_cursor [expr {$x0 + $size + 4.0}]
}

proc align {} {
    global cursor
    set x [expr {max($cursor(0), $cursor(1))}]
    set cursor(0) $x
    set cursor(1) $x
}

# ROW HEIGHTS
# Row 1 sits over the channel, whose height is only known from the net lists, so the
# device list is read twice: once to collect the nets of each row, then to draw.
array set band_nets {0 {} 1 {}}
proc note {row args} {
    global band_nets
    foreach net $args {
        if {$net ni $band_nets($row)} { lappend band_nets($row) $net }
    }
}

proc devices {} {
    # CONTROL
    mos 0 XMIE2 nfet_01v8 0.5 0.5 1 ENB EN VSS VSS
    mos 0 XMIR2 nfet_01v8 0.5 0.5 1 RANGEB RANGE VSS VSS
    mos 0 XMIH2 nfet_01v8 0.5 0.5 1 HOLDB HOLD VSS VSS
    mos 0 XMIE1 pfet_01v8 1 0.5 1 ENB EN VDD VDD
    mos 0 XMIR1 pfet_01v8 1 0.5 1 RANGEB RANGE VDD VDD
    mos 0 XMIH1 pfet_01v8 1 0.5 1 HOLDB HOLD VDD VDD

    # BIAS
    mos 1 XMIB pfet_01v8 16 0.5 8 IB IB VDD VDD
    mos 1 XMIBU pfet_01v8 1 0.15 1 IB EN VDD VDD
    mos 1 XMPN pfet_01v8 16 0.5 8 nbias IB VDD VDD
    mos 1 XMRN pfet_01v8 2 0.5 1 nref IB VDD VDD
    mos 1 XMBP pfet_01v8 8 0.5 4 boostp_bias IB VDD VDD
    mos 1 XMCB2 pfet_01v8 2 0.5 1 cmfb_biasn IB VDD VDD
    mos 1 XMRPS pfet_01v8 1 0.15 1 pmid RANGEB VDD VDD
    mos 1 XMRPH pfet_01v8 1 0.15 1 pmid HOLDB VDD VDD
    mos 0 XMNBA nfet_01v8 8 1 4 nbias nbias VSS VSS
    mos 0 XMNBB nfet_01v8 8 1 4 nbias nbias VSS VSS
    mos 0 XMNBP nfet_01v8 0.5 0.15 1 nbias ENB VSS VSS
    mos 0 XMBN nfet_01v8 16 1 8 boostn_bias nbias VSS VSS
    mos 0 XMCB1 nfet_01v8 2 1 1 cmfb_biasp nbias VSS VSS
    mos 0 XMRPA nfet_01v8 2 1 1 pref nbias VSS VSS
    mos 0 XMRPB nfet_01v8 2 1 1 pref nbias VSS VSS
    mos 0 XMRNS nfet_01v8 1 0.15 1 nref RANGE nmid VSS
    mos 0 XMRNH nfet_01v8 1 0.15 1 nref HOLD nmid VSS

    # TAIL AND SEGMENT SWITCHES
    mos 1 XMT pfet_01v8 40 0.5 20 tail IB VDD VDD
    mos 0 XMS0 pfet_01v8 4 0.15 1 source0 VSS tail VDD
    mos 0 XMS1 pfet_01v8 4 0.15 1 source1 RANGEB tail VDD
    mos 0 XMS2 pfet_01v8 4 0.15 1 source2 RANGEB tail VDD
    mos 0 XMS3 pfet_01v8 4 0.15 1 source3 RANGEB tail VDD

    # INPUT PAIR
    # ABBA under the channel and BAAB over it, each device in its own well on its segment source
    align
    dummy 0 pfet_01v8_lvt 8 0.35 VDD
    mos 0 XMP0 pfet_01v8_lvt 8 0.35 1 foldn INP source0 source0
    mos 0 XMN0 pfet_01v8_lvt 8 0.35 1 foldp INN source0 source0
    mos 0 XMN1 pfet_01v8_lvt 8 0.35 1 foldp INN source1 source1
    mos 0 XMP1 pfet_01v8_lvt 8 0.35 1 foldn INP source1 source1
    dummy 0 pfet_01v8_lvt 8 0.35 VDD
    dummy 1 pfet_01v8_lvt 8 0.35 VDD
    mos 1 XMN2 pfet_01v8_lvt 8 0.35 1 foldp INN source2 source2
    mos 1 XMP2 pfet_01v8_lvt 8 0.35 1 foldn INP source2 source2
    mos 1 XMP3 pfet_01v8_lvt 8 0.35 1 foldn INP source3 source3
    mos 1 XMN3 pfet_01v8_lvt 8 0.35 1 foldp INN source3 source3
    dummy 1 pfet_01v8_lvt 8 0.35 VDD
    mim XCNP 5.2 INP foldp
    mim XCNN 5.2 INN foldn
    align

    # FOLDING SINKS AND CM SINKS
    # The CM sinks are being resized with the CMFB, so their sizes are kept here.
    set cm_sink_w 6
    set cm_sink_nf 6
    mos 0 XMCP nfet_01v8 $cm_sink_w 0.5 $cm_sink_nf foldp cm_ctrl VSS VSS
    mos 0 XMSP nfet_01v8 20 1 10 foldp nbias VSS VSS
    mos 0 XMSN nfet_01v8 20 1 10 foldn nbias VSS VSS
    mos 0 XMCN nfet_01v8 $cm_sink_w 0.5 $cm_sink_nf foldn cm_ctrl VSS VSS

    # CASCODES AND PMOS SOURCES
    mos 0 XMNCP nfet_01v8 8 0.25 1 OUTP ncas_gp foldp VSS
    mos 0 XMNCN nfet_01v8 8 0.25 1 OUTN ncas_gn foldn VSS
    mos 1 XMTP pfet_01v8 12 0.5 6 topp IB VDD VDD
    mos 1 XMTN pfet_01v8 12 0.5 6 topn IB VDD VDD
    mos 1 XMPCP pfet_01v8_lvt 10 0.35 1 OUTP pcas_gp topp VDD
    mos 1 XMPCN pfet_01v8_lvt 10 0.35 1 OUTN pcas_gn topn VDD

    # BOOSTER_N
    # input pair ABBA, then each side's sense pair ABBA on its own tail, dummies at both ends
    dummy 0 pfet_01v8_lvt 2 0.35 VDD
    abba 0 pfet_01v8_lvt 2 0.35 {bn_XM1 bn_foldp foldp bn_tail VDD} {bn_XM2 bn_foldn foldn bn_tail VDD}
    dummy 0 pfet_01v8_lvt 2 0.35 VDD
    dummy 0 pfet_01v8 1 1 VDD
    abba 0 pfet_01v8 1 1 {bn_XMC1 bn_foldp foldp bn_ctailp bn_ctailp} {bn_XMC3 VSS nref bn_ctailp bn_ctailp}
    dummy 0 pfet_01v8 1 1 VDD
    abba 0 pfet_01v8 1 1 {bn_XMC2 bn_foldn foldn bn_ctailn bn_ctailn} {bn_XMC4 VSS nref bn_ctailn bn_ctailn}
    dummy 0 pfet_01v8 1 1 VDD
    mos 0 bn_XM5 nfet_01v8_lvt 4 0.15 1 ncas_gp bn_ncb bn_foldp VSS
    mos 0 bn_XM6 nfet_01v8_lvt 4 0.15 1 ncas_gn bn_ncb bn_foldn VSS
    mos 0 bn_XM3 nfet_01v8 12 1 6 bn_foldp nbias VSS VSS
    mos 0 bn_XM4 nfet_01v8 12 1 6 bn_foldn nbias VSS VSS
    mos 0 bn_XM7 pfet_01v8 8 1 2 ncas_gp boostn_bias VDD VDD
    mos 0 bn_XM8 pfet_01v8 8 1 2 ncas_gn boostn_bias VDD VDD
    mos 0 bn_XMT pfet_01v8 16 1 4 bn_tail boostn_bias VDD VDD
    mos 0 bn_XMCTP pfet_01v8 12 1 3 bn_ctailp boostn_bias VDD VDD
    mos 0 bn_XMCTN pfet_01v8 12 1 3 bn_ctailn boostn_bias VDD VDD
    mos 0 bn_XMB pfet_01v8 16 1 4 boostn_bias boostn_bias VDD VDD
    mos 0 XMBNR pfet_01v8 16 1 4 boostn_bias boostn_bias VDD VDD
    mos 0 bn_XMBU pfet_01v8 1 0.15 1 boostn_bias EN VDD VDD
    mos 0 bn_XMNB pfet_01v8 4 1 1 bn_ncb boostn_bias VDD VDD
    mos 0 bn_XMND nfet_01v8 0.5 2 1 bn_ncb bn_ncb VSS VSS
    mos 0 bn_XMNP nfet_01v8 0.5 0.15 1 bn_ncb ENB VSS VSS

    # BOOSTER_P
    # input pair ABBA, sense units mirrored about the centre, dummies at both ends
    dummy 1 nfet_01v8_lvt 2 0.15 VSS
    abba 1 nfet_01v8_lvt 2 0.15 {bp_XM1 bp_foldp topp bp_tail VSS} {bp_XM2 bp_foldn topn bp_tail VSS}
    dummy 1 nfet_01v8_lvt 2 0.15 VSS
    dummy 1 nfet_01v8 1 0.75 VSS
    mos 1 bp_XMC1A nfet_01v8 1 0.75 1 bp_foldp topp bp_ctail VSS
    mos 1 bp_XMC3A nfet_01v8 1 0.75 1 VDD pref bp_ctail VSS
    mos 1 bp_XMC4A nfet_01v8 1 0.75 1 VDD pref bp_ctail VSS
    mos 1 bp_XMC2A nfet_01v8 1 0.75 1 bp_foldn topn bp_ctail VSS
    mos 1 bp_XMC2B nfet_01v8 1 0.75 1 bp_foldn topn bp_ctail VSS
    mos 1 bp_XMC4B nfet_01v8 1 0.75 1 VDD pref bp_ctail VSS
    mos 1 bp_XMC3B nfet_01v8 1 0.75 1 VDD pref bp_ctail VSS
    mos 1 bp_XMC1B nfet_01v8 1 0.75 1 bp_foldp topp bp_ctail VSS
    dummy 1 nfet_01v8 1 0.75 VSS
    mos 1 bp_XM5 pfet_01v8 4 0.15 1 pcas_gp bp_pcb bp_foldp VDD
    mos 1 bp_XM6 pfet_01v8 4 0.15 1 pcas_gn bp_pcb bp_foldn VDD
    mos 1 bp_XM3 pfet_01v8 22 1 11 bp_foldp bp_pb VDD VDD
    mos 1 bp_XM4 pfet_01v8 22 1 11 bp_foldn bp_pb VDD VDD
    mos 1 bp_XM7A nfet_01v8 2 1 1 pcas_gp boostp_bias VSS VSS
    mos 1 bp_XM8A nfet_01v8 2 1 1 pcas_gn boostp_bias VSS VSS
    mos 1 bp_XM8B nfet_01v8 2 1 1 pcas_gn boostp_bias VSS VSS
    mos 1 bp_XM7B nfet_01v8 2 1 1 pcas_gp boostp_bias VSS VSS
    mos 1 bp_XMT nfet_01v8 8 1 4 bp_tail boostp_bias VSS VSS
    mos 1 bp_XMCT nfet_01v8 10 1 5 bp_ctail boostp_bias VSS VSS
    mos 1 bp_XMB nfet_01v8 8 1 4 boostp_bias boostp_bias VSS VSS
    mos 1 bp_XMBD nfet_01v8 0.5 0.15 1 boostp_bias ENB VSS VSS
    mos 1 bp_XMSB nfet_01v8 16 1 8 bp_pb boostp_bias VSS VSS
    mos 1 bp_XMPB nfet_01v8 2 1 1 bp_pcb boostp_bias VSS VSS
    mos 1 bp_XMSD pfet_01v8 32 1 16 bp_pb bp_pb VDD VDD
    mos 1 bp_XMSU pfet_01v8 1 0.15 1 bp_pb EN VDD VDD
    mos 1 bp_XMPD pfet_01v8 1 1 1 bp_pcb bp_pcb VDD VDD
    mos 1 bp_XMPU pfet_01v8 1 0.15 1 bp_pcb EN VDD VDD
    mim bn_XCOP 3.8 ncas_gp VSS
    mim bn_XCON 3.8 ncas_gn VSS
    mim bp_XCOP 5.6 pcas_gp VSS
    mim bp_XCON 5.6 pcas_gn VSS

    # HOLD SWITCHES
    mos 0 XMHNP nfet_01v8_lvt 8 0.15 1 OUTP HOLD VCM VSS
    mos 0 XMHNN nfet_01v8_lvt 8 0.15 1 OUTN HOLD VCM VSS
    mos 0 XMHPP pfet_01v8_lvt 4 0.35 1 OUTP HOLDB VCM VDD
    mos 0 XMHPN pfet_01v8_lvt 4 0.35 1 OUTN HOLDB VCM VDD

    # REFERENCE STRINGS
    res XRN1 30.3 10 nref nmid VSS
    res XRN0 25.855 4 nmid VSS VSS
    res XRP1 24.63 8 VDD pmid VSS
    res XRP0 17.09 4 pmid pref VSS
    mim XCRN 10 nref VSS
    mim XCRP 10 pref VDD

    # CMFB
    # XMNS sets the CM sink current at zero error and follows the schematic's size.
    set cm_res_seg 18.59  ;# l = 108
    set cm_sink_fixed_w 2.95
    align
    mos 1 cm_XMBP pfet_01v8 2 0.5 1 cmfb_biasp cmfb_biasp VDD VDD
    mos 1 cm_XMBU pfet_01v8 1 0.15 1 cmfb_biasp EN VDD VDD
    mos 1 cm_XMSP pfet_01v8 2 0.5 1 cm_followp cmfb_biasp VDD VDD
    mos 1 cm_XMSR pfet_01v8 2 0.5 1 cm_replica cmfb_biasp VDD VDD
    mos 1 cm_XMSN pfet_01v8 2 0.5 1 cm_follown cmfb_biasp VDD VDD
    dummy 1 pfet_01v8_lvt 2 0.35 VDD
    mos 1 cm_XMFP pfet_01v8_lvt 2 0.35 1 VSS OUTP cm_followp cm_followp
    mos 1 cm_XMFR pfet_01v8_lvt 2 0.35 1 VSS VCM cm_replica cm_replica
    mos 1 cm_XMFN pfet_01v8_lvt 2 0.35 1 VSS OUTN cm_follown cm_follown
    dummy 1 pfet_01v8_lvt 2 0.35 VDD
    res cm_XRP $cm_res_seg 6 cm_followp cm_average VSS
    res cm_XRN $cm_res_seg 6 cm_follown cm_average VSS
    mos 0 cm_XMBN nfet_01v8 2 1 1 cmfb_biasn cmfb_biasn VSS VSS
    mos 0 cm_XMBD nfet_01v8 0.5 0.15 1 cmfb_biasn ENB VSS VSS
    mos 0 cm_XMT nfet_01v8 8 1 4 cm_etail cmfb_biasn VSS VSS
    dummy 0 nfet_01v8 2 0.5 VSS
    mos 0 cm_XME1 nfet_01v8 2 0.5 1 cm_sense cm_average cm_etail VSS
    mos 0 cm_XME2 nfet_01v8 2 0.5 1 cm_sense2 cm_replica cm_etail VSS
    dummy 0 nfet_01v8 2 0.5 VSS
    mos 0 cm_XMPD pfet_01v8 3 0.35 1 cm_sense cm_sense VDD VDD
    mos 0 cm_XMPD2 pfet_01v8 3 0.35 1 cm_sense2 cm_sense2 VDD VDD
    mos 0 cm_XMPU pfet_01v8 1 0.15 1 cm_sense EN VDD VDD
    mos 0 cm_XMPM pfet_01v8 6 0.35 2 cm_ctrl cm_sense VDD VDD
    mos 0 cm_XMNS nfet_01v8 $cm_sink_fixed_w 1 1 cm_ctrl cmfb_biasn VSS VSS
    mos 0 cm_XMNDA nfet_01v8 1 0.5 1 cm_ctrl cm_ctrl VSS VSS
    mos 0 cm_XMNDB nfet_01v8 1 0.5 1 cm_ctrl cm_ctrl VSS VSS
    mos 0 cm_XMNP nfet_01v8 0.5 0.15 1 cm_ctrl ENB VSS VSS
    mim cm_XCP 6 cm_followp cm_average
    mim cm_XCN 6 cm_follown cm_average
}

# CHANNEL
# The layout is drawn twice: first with one track per net, which gives each net's extent,
# then with the tracks shared between nets that do not overlap.
proc draw {cell} {
    global cursor row_base stubs mims mim_cursor ndummy links span track band_nets track_pitch
    cellname create $cell
    load $cell
    array set cursor {0 0.0 1 0.0}
    set stubs {}
    set mims {}
    set mim_cursor 0.0
    set ndummy 0
    set links {}
    array unset span

    devices

    # stubs down or up to the tracks
    foreach s $stubs {
        lassign $s row net x y
        set yt $track($row,$net)
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
        via2 $x $yt
        lappend span($row,$net) $x
    }

    # MIM, over row 1
    set mim_y [expr {$row_base(1) + 2.0}]
    foreach m $mims {
        lassign $m name size top bottom x0
        setbox $x0 $mim_y $x0 $mim_y
        set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        set bb [cellbox $name]
        set xl [lindex $bb 0]
        set yb [lindex $bb 1]
        set xt [expr {$xl + 0.2 + $size / 2.0}]
        set xs [expr {$xl + $size + 1.6}]
        rect m4 [expr {$xt - 0.4}] [expr {$yb + 0.6}] [expr {$xt + 0.4}] $track(1,$top)
        via3 $xt $track(1,$top)
        rect m4 [expr {$xs - 0.24}] [expr {$yb + 0.6}] [expr {$xs + 0.24}] $track(1,$bottom)
        via3 $xs $track(1,$bottom)
        lappend span(1,$top) $xt
        lappend span(1,$bottom) $xs
        lappend links $xt $xs
    }

    # nets on both sides of the channel meet on metal 4 across it
    foreach net $band_nets(0) {
        if {$net ni $band_nets(1)} continue
        set x [free_x [lindex [lsort -real $span(1,$net)] 0]]
        lappend links $x
        rect m4 [expr {$x - 0.16}] $track(0,$net) [expr {$x + 0.16}] $track(1,$net)
        via3 $x $track(0,$net)
        via3 $x $track(1,$net)
        lappend span(0,$net) $x
        lappend span(1,$net) $x
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] row net
        set xs [lsort -real $span($key)]
        set yt $track($row,$net)
        rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$yt - 0.17}] [expr {[lindex $xs end] + 0.5}] [expr {$yt + 0.17}]
    }

    # PORTS
    foreach port {VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN} {
        set row [expr {[info exists span(0,$port)] ? 0 : 1}]
        set x [lindex [lsort -real $span($row,$port)] 0]
        set yt $track($row,$port)
        setbox [expr {$x - 0.3}] [expr {$yt - 0.17}] [expr {$x + 0.3}] [expr {$yt + 0.17}]
        label $port c metal3
        port make
    }
}

proc free_x {x} {
    global links
    while 1 {
        set clash 0
        foreach u $links { if {abs($u - $x) < 1.0} { set clash 1; break } }
        if {!$clash} { return $x }
        set x [expr {$x + 1.0}]
    }
}

# Track y from a list of track numbers per band; row 1 sits on top of the last one.
proc set_tracks {count0 count1} {
    global track track_index row_base row_clearance track_pitch
    set base1 [expr {$row_clearance + $count0 * $track_pitch + $row_clearance}]
    foreach key [array names track_index] {
        set row [lindex [split $key ,] 0]
        set base [expr {$row == 0 ? $row_clearance : $base1}]
        set track($key) [expr {$base + $track_index($key) * $track_pitch}]
    }
    set row_base(1) [expr {$base1 + ($count1 - 1) * $track_pitch + $row_clearance}]
}

set dry 1
devices
set dry 0

# trial: one track per net
foreach row {0 1} {
    set n 0
    foreach net $band_nets($row) { set track_index($row,$net) $n; incr n }
    set count($row) $n
}
set_tracks $count(0) $count(1)
draw ota_trial

# shared tracks, first fit from the left
foreach row {0 1} {
    set order {}
    foreach net $band_nets($row) {
        set xs [lsort -real $span($row,$net)]
        lappend order [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net left right
        set n 0
        while {$n < [llength $ends] && [lindex $ends $n] > $left - 2.0} { incr n }
        if {$n == [llength $ends]} { lappend ends $right } else { lset ends $n $right }
        set track_index($row,$net) $n
    }
    set count($row) [llength $ends]
}
set_tracks $count(0) $count(1)
draw ota

select top cell
puts "OTA_BOX [lmap v [box values] {um $v}] tracks $count(0) $count(1)"
gds write $out/ota.gds
quit -noprompt
