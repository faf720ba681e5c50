* folded cascode with boosted cascodes and a CMFB, as schematic subcircuits
.subckt booster_n VDD VSS INP INN OUTP OUTN BIAS
XMT tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 OUTN INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 OUTP INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends booster_n

.subckt booster_p VDD VSS INP INN OUTP OUTN BIAS
XMT tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends booster_p

.subckt cmfb VDD VSS OUTP OUTN VCM CTRL BIAS
XMT tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 sense OUTP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 sense OUTN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 VDD VCM tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 CTRL sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 CTRL CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb

.subckt amp VDD VSS INP INN OUTP OUTN IB VCM
* bias
XMB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBI nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XMT tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN foldp INN tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, CM sinks in two fingers
XMSP foldp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN foldn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP foldp cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
XMCN foldn cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

* cascodes
XMNCP OUTP ncas_gp foldp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCN OUTN ncas_gn foldn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCP OUTP pcas_gp topp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCN OUTN pcas_gn topn VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTP topp IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN topn IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boosters and CMFB
Xbn VDD VSS foldp foldn ncas_gp ncas_gn IB booster_n
Xbp VDD VSS topp topn pcas_gp pcas_gn nbias booster_p
Xcm VDD VSS OUTP OUTN VCM cm_ctrl nbias
+ cmfb
.ends amp

.subckt pair A B IB VCM VDD VSS
Xa VDD VSS A B x1 y1 IB VCM amp
Xb VDD VSS x1 y1 x2 y2 IB VCM amp
.ends pair
