.subckt amp VDD VSS INP INN OUTP OUTN IB VCM RANGE HOLD EN
XM1 a INP t VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xcm VDD VSS OUTP OUTN VCM cm_ctrl
+ bias1 cmfb
XM2 OUTP cm_ctrl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
.subckt top A B
Xg1 A B x y ib vcm r h e amp
.ends
