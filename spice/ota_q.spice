.subckt ota_q VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN

* CONTROL INVERTERS
XMIE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIR1 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIR2 RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIH1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIH2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS INPUT
* pfet_01v8 unit is w=2 l=0.5 at a sixteenth of IB. ota_q sets Q and gain, not f0, so its
* units stay short and keep the IB node light for the start-up.
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMIBU IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS BIAS
* nfet_01v8 unit is w=2 l=1 at a sixteenth of IB. The branch runs at half IB so that nbias slews
* within the HOLD slot.
XMPN nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMNBA nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMNBB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMNBP nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR TAIL
* One tail feeds the segments that are switched in. The high range adds a ninth unit, so GQ is
* 9/8 as strong against G there (G/GQ 4.73 against 5.29 at tt). The drawn ota lags 0.56 deg at
* 25 MHz in the high range and leads 0.29 deg at 6.25 MHz in the low range, and with one ratio
* for both Q read 5.20 and 4.61 at code 0 (tt).
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMTH tail_high IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTHS tail RANGEB tail_high VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR, SEGMENT 0
* The pair runs at the current density of the ota's 8 um segments: eight tail units over
* 1.6 um in the low range, nine over 1.6 + 3 x 1.87 um in the high range.
XMS0 source0 VSS tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 foldn INP source0 source0 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN0 foldp INN source0 source0 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78

* INPUT PAIR, SEGMENTS 1 TO 3 (HIGH RANGE ONLY)
XMS1 source1 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 foldn INP source1 source1 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
XMN1 foldp INN source1 source1 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
XMS2 source2 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 foldn INP source2 source2 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
XMN2 foldp INN source2 source2 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
XMS3 source3 RANGEB tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 foldn INP source3 source3 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
XMN3 foldp INN source3 source3 sky130_fd_pr__pfet_01v8_lvt w=1.87 l=0.35 ad=0.5423 as=0.5423 pd=4.32 ps=4.32

* FOLDING SINKS
* Five fixed units against the pair's four, so each cascode keeps one unit (half its current)
* when the CMFB cuts its sinks. Three CMFBs share the V1 node, and under mismatch the one
* whose offset loses the fight cut GQ's sinks to nothing: its cascodes went off, its folding
* nodes rose to 0.8 V and Q read 10 to 75 (biquad_ac, tt sample 5). The CM sinks are halved
* to match, so the CMFB keeps its zero-error point with half of its authority on the node.
XMSP foldp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMSN foldn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMCP foldp cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN foldn cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half a sink unit on each side takes the ninth tail unit's current in the high range, so the
* CM sinks carry the same current in both ranges and the CMFB keeps its zero-error point.
XMSPH foldp nbias sink_high_p VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPHS sink_high_p RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNH foldn nbias sink_high_n VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNHS sink_high_n RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS CASCODES
XMNCP OUTP ncas_gp foldp VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMNCN OUTN ncas_gn foldn VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PMOS CASCODES
XMPCP OUTP pcas_gp topp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCN OUTN pcas_gn topn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS SOURCES
XMTP topp IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMTN topn IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* CASCODE SOURCE REFERENCES
* The drops are a bias current times res_high_po, so they hold across corners under the
* constant-gm bias. RANGE shorts part of each string to keep the drop when IB falls by 4, and
* so does HOLD, because the bias adds 20 uA to IB while HOLD is high. Without it the low-range
* strings sat near 1 V during HOLD, railed both boosters and took 300 ns to settle (ss, -40 C).
* nref is 0.26 V at tt: at 0.2 V the folding sinks neared triode at fast_hot and the excess
* phase doubled.
XMRN nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRN1 nref nmid VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRN0 nmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMRNS nref RANGE nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNH nref HOLD nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRN nref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRP pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRP1 VDD pmid VSS sky130_fd_pr__res_high_po w=0.35 l=193.8
XRP0 pmid pref VSS sky130_fd_pr__res_high_po w=0.35 l=64.6
XMRPS pmid RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPH pmid HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRP pref VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BOOSTER AND CMFB BIAS CURRENTS
* The booster references run at four booster units to slew within the HOLD slot.
XMBN boostn_bias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMBP boostp_bias IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMCB1 cmfb_biasp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 cmfb_biasn IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOSTERS AND CMFB
Xbn VDD VSS foldp foldn ncas_gp ncas_gn nref boostn_bias nbias EN ENB booster_n
Xbp VDD VSS topp topn pcas_gp pcas_gn pref boostp_bias EN ENB booster_p
* Extra booster_p compensation in ota_q alone. Its CM booster loop kept only 48.7 deg at ss,
* 1.62 V, -40 C with R and C low, where the drawn ota keeps 56.9 deg.
XCBP pcas_gp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBN pcas_gn VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcm VDD VSS OUTP OUTN VCM cm_ctrl cmfb_biasp cmfb_biasn EN ENB cmfb

* HOLD SWITCHES
XMHNP OUTP HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPP OUTP HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHNN OUTN HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHPN OUTN HOLDB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota_q
