.subckt booster_n VDD VSS INP INN OUTP OUTN REF BIAS NBIAS EN ENB
* OUTP falls when INP rises, so each output closes the loop around its own cascode

* BIAS
* The reference takes four units so that BIAS slews within the HOLD slot.
XMB BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMBU BIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Short lvt devices for speed, since their offset only splits the two folding nodes apart. Bodies
* on VDD raise |Vth| so the tail sits high enough above the booster folding node at ff.
XMT tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1A foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B foldp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2A foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B foldn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE SENSE, P SIDE
* Each side compares its own input with REF on a tail of its own, so a side whose cascode has
* no current left (OTA output at a rail) cannot pull the other side's sense to the end of its
* range, as the shared four-way sense did. Each device is two standard-Vt instances of 1 um2,
* so the pair's offset sigma is 5.9 mV by the kit's slope (5.0 mV over 60 drawn pairs), while
* the tail moves from 90 % to 10 % over 130 mV or more either way (tt). lvt devices would need
* 5.6 times the gate area on the OTA folding node for the same offset. Bodies on the tail give
* the tail source 40 mV more at slow_cold, where 0.25 V is left across it.
XMCTP ctailp BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMC1A foldp INP ctailp ctailp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B foldp INP ctailp ctailp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3A VSS REF ctailp ctailp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3B VSS REF ctailp ctailp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE SENSE, N SIDE
XMCTN ctailn BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMC2A foldn INN ctailn ctailn sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2B foldn INN ctailn ctailn sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4A VSS REF ctailn ctailn sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4B VSS REF ctailn ctailn sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLDING SINKS
* They mirror the core's NMOS bias, whose unit is the booster unit, so no bias branch of their own
* has to slew at start-up. Six units for the pair, the load and half a sense tail (2 + 2 + 1.5),
* plus what the sinks lose at their low drain voltage: the sense input takes 0.42 to 0.58 of its
* tail in both ranges at every corner.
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
* Sets the loop crossover well below the main folding-node pole. The split sense adds less to the
* differential gain than the shared lvt sense did, and 4.2 um then cost ota_q 0.4 deg more lag
* at 25 MHz (tt), so 3.8 um.
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends booster_n
