.subckt ota VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN

* CONTROL INVERTERS
XMIE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIR1 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIR2 RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIH1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIH2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS INPUT
* pfet_01v8 unit is w=2 l=0.5 at an eighth of IB. The bias now gives twice the current into
* twice the diode, so the diode's gate area doubles and its share of the f0 spread falls by
* sqrt(2). Longer units (l=1.5) cut that share to a third but left the IB node too slow for the
* start-up limit (198 ns at slow_cold on the drawn OTA).
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMIBU IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS BIAS
* nfet_01v8 unit is w=2 l=1 at an eighth of IB. The branch runs at IB so that nbias,
* with 80 um2 of gate on it, slews within the HOLD slot.
XMPN nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMNBA nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMNBB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMNBP nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR TAIL
* One tail feeds the segments that are switched in, so the low range keeps the current density.
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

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
XMCP foldp cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XMCN foldn cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* NMOS CASCODES
XMNCP OUTP ncas_gp foldp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCN OUTN ncas_gn foldn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS CASCODES
XMPCP OUTP pcas_gp topp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPCN OUTN pcas_gn topn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS SOURCES
XMTP topp IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMTN topn IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* CASCODE SOURCE REFERENCES
* The drops are a bias current times res_high_po, so they hold across corners under the
* constant-gm bias. RANGE shorts part of each string to keep the drop when IB falls by 4, and
* so does HOLD, because the bias adds 20 uA to IB while HOLD is high. Without it the low-range
* strings sat near 1 V during HOLD, railed both boosters and took 300 ns to settle (ss, -40 C).
* nref is 0.26 V at tt: at 0.2 V the folding sinks neared triode at fast_hot and the excess
* phase doubled.
XMRN nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 nref nmid VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRN0 nmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMRNS nref RANGE nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNH nref HOLD nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRN nref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRPA pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPB pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 VDD pmid VSS sky130_fd_pr__res_high_po w=0.35 l=193.8
XRP0 pmid pref VSS sky130_fd_pr__res_high_po w=0.35 l=64.6
XMRPS pmid RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPH pmid HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRP pref VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BOOSTER AND CMFB BIAS CURRENTS
* Both booster references run at half IB, four booster units, to slew within the HOLD slot. The
* booster_n one carries twice that, with its own diode beside the booster's, because its node
* was the last to settle at ss, -40 C.
XMBN boostn_bias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMBNR boostn_bias boostn_bias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBP boostp_bias IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMCB1 cmfb_biasp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 cmfb_biasn IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NEUTRALIZATION
* Each input also drives the opposite folding node. This cancels the Cgd feedthrough, and the rest
* leads by w*Cn/G, which is Cn/C at f0 in either range. The drawn OTA's wiring on the folding
* nodes lags about 0.9 deg more at 25 MHz than the schematic, so Cn is 54 fF (24.5 fF read
* Q = 6.64 at code 0, high range, fast_hot, on the extraction).
XCNP INP foldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCNN INN foldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* BOOSTERS AND CMFB
Xbn VDD VSS foldp foldn ncas_gp ncas_gn nref boostn_bias nbias EN ENB booster_n
Xbp VDD VSS topp topn pcas_gp pcas_gn pref boostp_bias EN ENB booster_p
Xcm VDD VSS OUTP OUTN VCM cm_ctrl cmfb_biasp cmfb_biasn EN ENB cmfb

* HOLD SWITCHES
XMHNP OUTP HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPP OUTP HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHNN OUTN HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPN OUTN HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota
