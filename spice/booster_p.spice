.subckt booster_p VDD VSS INP INN OUTP OUTN REF BIAS EN ENB
* OUTP falls when INP rises, so each output closes the loop around its own cascode

* BIAS
* The reference takes four units so that BIAS slews within the HOLD slot.
XMB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMBD BIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR
XMT tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Two equal units a side, so the drawn OTA can place the pair common-centroid.
XM1A foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2A foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE SENSE
* The sense pair steals folding current against REF, so the output common mode moves the
* cascode gates until the cascode sources sit at REF. Its tail of five units is centred on the
* 1.25 units a side that the folding sources leave over, so the REF half carries 0.46 to 0.53
* of it at every corner.
XMCT ctail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* Standard-Vt units of 0.75 um match better per gate area than lvt, and at this length the REF
* half (drains on VDD) no longer gains a DIBL offset over the folding half. Offset is 3.8 mV
* sigma against 10 to 90 % steering within +-112 mV (slow_cold). The 0.15 um lvt pair balanced
* 14 to 42 mV above REF before any mismatch. Larger units cost the ota_q booster its
* differential margin, because their gates load topp and topn.
XMC1A foldp INP ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B foldp INP ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2A foldn INN ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2B foldn INN ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3A VDD REF ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3B VDD REF ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4A VDD REF ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4B VDD REF ctail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLDING SOURCES
* 5.5 units where the pair, the loads and the sense pair ask for 2 + 2 + 1.25, because the
* sources lose current at their low drain voltage (six units saturated the sense pair).
* The pb reference runs at eight units so that pb slews within the HOLD slot.
XMSB pb BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMSD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMSU pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 foldp pb VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
XM4 foldn pb VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* CASCODES
XM5 OUTP pcb foldp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUTN pcb foldn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB pcb BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pcb pcb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU pcb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOADS
XM7A OUTP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B OUTP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8A OUTN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8B OUTN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* Sets the loop crossover well below the main folding-node pole. The wider sources raised the
* gain, and 5 um left the ota_q loop at 49.9 deg (tt), so 5.6 um.
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
.ends booster_p
