.subckt cmfb VDD VSS OUTP OUTN VCM CTRL BIASP BIASN EN ENB

* BIAS
* Short BIASP devices and l=1 on BIASN keep both gates light, so the loop is biased before
* HOLD falls and the held nodes push little CM current into VCM.
XMBP BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBU BIASP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD BIASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLLOWERS
XMSP followp BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP VSS OUTP followp followp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN follown BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN VSS OUTN follown follown sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM REPLICA
XMSR replica BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR VSS VCM replica replica sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AVERAGING
XRP followp average VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRN follown average VSS sky130_fd_pr__res_high_po w=0.35 l=108
XCP followp average sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCN follown average sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ERROR PAIR
* Both drains see a matched diode, so the pair has no drain-voltage offset.
XMT etail BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XME1 sense average etail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2 sense2 replica etail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short diodes keep the sense pole well above the CM loop crossing
XMPD sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD2 sense2 sense2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPU sense EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* CTRL takes twice the error current less a fixed sink, so the correcting gain is the full gm
* of the pair. The fixed sink is sized so that the CM sinks get the current the core needs
* at zero error. Each um of XMNS moves the node CM by about 18 mV, so it must be resized
* whenever the core's folding or sink currents move.
XMPM CTRL sense VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMNS CTRL BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
XMNDA CTRL CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDB CTRL CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP CTRL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cmfb
