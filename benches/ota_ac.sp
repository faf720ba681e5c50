ota ac probe
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
V1 d 0 0.9
V2 g 0 0.8
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = -i(V1)
print id
.endc
.end
