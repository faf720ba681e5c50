.subckt booster_n VDD VSS INP INN OUTP OUTN REF BIAS EN ENB
* OUTP falls when INP rises, so each output closes the loop around its own cascode

* BIAS
XMB BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBU BIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Bodies on VDD raise |Vth| so the tail sits high enough above the booster folding node at ff.
XMT tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1 foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-MODE SENSE
* The sense pair steals folding current against REF, so the output common mode moves the
* cascode gates until the cascode sources sit at REF.
XMCT ctail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMC1 foldp INP ctail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 foldn INN ctail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 VSS REF ctail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 VSS REF ctail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLDING SINKS
* 4.5 units where the pair, the load and the sense pair ask for 2 + 2 + 1. The loads lose current
* at their lower drain voltage, and 5 units pushed the sense pair to 1.9 of its 2 units at ss, -40 C.
XMSB nb BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSDA nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSDB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP nb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 foldp nb VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XM4 foldn nb VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9

* CASCODES
* LVT cascodes under a standard-Vt diode keep about 100 mV more on the sinks (at ss, -40 C,
* low range the standard-Vt pair left them in triode and the CM loop open).
XM5 OUTP ncb foldp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTN ncb foldn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB ncb BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP ncb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOADS
XM7 OUTP BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 OUTN BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* COMPENSATION
* Sets the loop crossover well below the main folding-node pole.
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends booster_n
