.subckt ota VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN

* CONTROL INVERTERS
XMIE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIR1 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIR2 RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIH1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIH2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS INPUT
* pfet_01v8 unit is w=4 l=1 at a quarter of IB
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMIBU IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS BIAS
* nfet_01v8 unit is w=2 l=1 at a quarter of IB
XMPN nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNBA nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBP nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR TAIL
* One tail feeds the segments that are switched in, so the low range keeps the current density.
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* INPUT PAIR, SEGMENT 0
XMS0 source0 VSS tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 foldn INP source0 source0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN0 foldp INN source0 source0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR, SEGMENTS 1 TO 3 (HIGH RANGE ONLY)
XMS1 source1 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 foldn INP source1 source1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 foldp INN source1 source1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 source2 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 foldn INP source2 source2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 foldp INN source2 source2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 source3 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 foldn INP source3 source3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 foldp INN source3 source3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLDING SINKS
XMSP foldp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMSN foldn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMCP foldp cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMCN foldn cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* NMOS CASCODES
XMNCP OUTP ncas_gp foldp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCN OUTN ncas_gn foldn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS CASCODES
XMPCP OUTP pcas_gp topp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPCN OUTN pcas_gn topn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS SOURCES
XMTP topp IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMTN topn IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* CASCODE SOURCE REFERENCES
* The drops are a bias current times res_high_po, so they hold across corners under the
* constant-gm bias. RANGE shorts part of each string to keep the drop when IB falls by 4.
XMRN nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 nref nmid VSS sky130_fd_pr__res_high_po w=0.35 l=232.6
XRN0 nmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=77.5
XMRNS nref RANGE nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRN nref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRPA pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPB pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 VDD pmid VSS sky130_fd_pr__res_high_po w=0.35 l=193.8
XRP0 pmid pref VSS sky130_fd_pr__res_high_po w=0.35 l=64.6
XMRPS pmid RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRP pref VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BOOSTER AND CMFB BIAS CURRENTS
XMBN boostn_bias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP boostp_bias IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB1 cmfb_biasp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 cmfb_biasn IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NEUTRALIZATION
* Each input also drives the opposite folding node. This cancels the Cgd feedthrough, and the rest
* leads by w*Cn/G. At 24.5 fF ota_ac reads 0.4 deg of lag at 25 MHz and none at 6.25 MHz (tt),
* which keeps the biquad Q nearly flat over the codes in both ranges.
XCNP INP foldp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCNN INN foldn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* BOOSTERS AND CMFB
Xbn VDD VSS foldp foldn ncas_gp ncas_gn nref boostn_bias EN ENB booster_n
Xbp VDD VSS topp topn pcas_gp pcas_gn pref boostp_bias EN ENB booster_p
Xcm VDD VSS OUTP OUTN VCM cm_ctrl cmfb_biasp cmfb_biasn EN ENB cmfb

* HOLD SWITCHES
XMHNP OUTP HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPP OUTP HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHNN OUTN HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPN OUTN HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota
