.subckt cmfb VDD VSS OUTP OUTN VCM CTRL BIASP BIASN EN ENB

* BIAS
XMBP BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBU BIASP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD BIASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLLOWERS
XMSP followp BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP VSS OUTP followp followp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN follown BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN VSS OUTN follown follown sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM REPLICA
XMSR replica BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR VSS VCM replica replica sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AVERAGING
XRP followp average VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRN follown average VSS sky130_fd_pr__res_high_po w=0.35 l=108
XCP followp average sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN follown average sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ERROR PAIR
XMT etail BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XME1 sense average etail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2 VDD replica etail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPU sense EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRROR
XMPM CTRL sense VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNDA CTRL CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDB CTRL CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP CTRL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cmfb
