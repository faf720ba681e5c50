* expected from gates_small.v, pins in the order of the kit's .subckt lines
.subckt small A B CLK Y Q ZERO VPWR VGND
Xgate A B VGND VGND VPWR VPWR Y sky130_fd_sc_hd__and2_1
Xtie VGND VGND VPWR VPWR high nc_tie_LO sky130_fd_sc_hd__conb_1
Xflop CLK Y VPWR VGND VGND VPWR VPWR pair_1_ sky130_fd_sc_hd__dfrtp_1
Xmixed pair_1_ high VGND VGND VPWR VPWR Q sky130_fd_sc_hd__nand2_1
Xtie_ZERO VGND VGND VPWR VPWR nc_tie_ZERO_HI ZERO sky130_fd_sc_hd__conb_1
.ends small
