.subckt stage vdd vss in out
Xa1 vdd vss in mid
+ amp
Xr1 mid out vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
