* amp, extracted by Magic
.subckt amp VDD VSS INP INN OUTP OUTN
+ IB VCM
X0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 VDD IB nbias VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 foldn INP tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X5 tail INN foldp tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X6 foldp nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X7 VSS nbias foldn VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X8 foldp cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.29 w=2 l=1
X9 VSS cm_ctrl foldp VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.29 w=2 l=1
X10 foldn cm_ctrl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.29 w=2 l=1
X11 VSS cm_ctrl foldn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.29 w=2 l=1
X12 OUTP ncas_gp foldp VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X13 foldn ncas_gn OUTN VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.25
X14 OUTP pcas_gp topp VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
X15 OUTN pcas_gn topn VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
X16 topp IB VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X17 VDD IB topn VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X18 xbn_tail IB VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X19 ncas_gn foldp xbn_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X20 xbn_tail foldn ncas_gp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X21 ncas_gp ncas_gp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X22 VSS ncas_gn ncas_gn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X23 ncas_gp VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X24 ncas_gn VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X25 xbp_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X26 pcas_gn topp xbp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X27 pcas_gp topn xbp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X28 pcas_gp pcas_gp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X29 VDD pcas_gn pcas_gn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X30 xcm_tail nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X31 xcm_sense OUTP xcm_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X32 xcm_tail OUTN xcm_sense VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X33 VDD VCM xcm_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X34 xcm_sense xcm_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X35 cm_ctrl xcm_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X36 VSS cm_ctrl cm_ctrl VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 ncas_gp foldp 2.31e-16
Cw1 ncas_gp VSS 1.874e-15
Cw2 ncas_gn foldn 2.29e-16
Cw3 ncas_gn VSS 1.902e-15
Cw4 pcas_gp VDD 8.12e-16
Cw5 pcas_gn VDD 8.07e-16
Cw6 cm_ctrl VSS 2.416e-15
Cw7 cm_ctrl nbias 1.07e-16
Cw8 OUTP OUTN 3.3e-17
Cw9 OUTP VSS 1.206e-15
Cw10 OUTN VSS 1.211e-15
.ends amp
