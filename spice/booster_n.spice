.subckt booster_n VDD VSS INP INN OUTP OUTN REF BIAS NBIAS EN ENB
* OUTP falls when INP rises, so each output closes the loop around its own cascode

* BIAS
* The reference takes four units so that BIAS slews within the HOLD slot.
XMB BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBU BIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Bodies on VDD raise |Vth| so the tail sits high enough above the booster folding node at ff.
XMT tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1 foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-MODE SENSE
* The sense pair steals folding current against REF, so the output common mode moves the
* cascode gates until the cascode sources sit at REF. Its tail of five units gives it 1.25 units
* of control each way about the working point, which mismatch and the corners need.
XMCT ctail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMC1 foldp INP ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 foldn INN ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 VSS REF ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 VSS REF ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDING SINKS
* They mirror the core's NMOS bias, whose unit is the booster unit, so no bias branch of their own
* has to slew at start-up. Six units where the pair, the load and the sense pair ask for
* 2 + 2 + 1.25: the sinks lose current at their low drain voltage, and six units keep the sense
* pair between 0.45 and 0.75 of its range at every corner (4.5 units saturated it, and foldp
* sat 140 mV above REF even at tt).
XM3 foldp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM4 foldn NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* CASCODES
* LVT cascodes under a standard-Vt diode keep about 100 mV more on the sinks (at ss, -40 C,
* low range the standard-Vt pair left them in triode and the CM loop open), and the 4 um width
* adds about 30 mV more.
XM5 OUTP ncb foldp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUTN ncb foldn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB ncb BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP ncb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOADS
XM7 OUTP BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 OUTN BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* COMPENSATION
* Sets the loop crossover well below the main folding-node pole. The sense pair now adds to the
* differential gain, and 3 um left the ota_q loop at 45 deg (tt).
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
.ends booster_n
