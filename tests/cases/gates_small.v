module small(A, B, CLK, Y, Q, ZERO);
  input A;
  input B;
  input CLK;
  output Y;
  output Q;
  output ZERO;
  wire \bus[0] ;
  wire [1:0] pair;
  wire high;
  // pins out of kit order
  sky130_fd_sc_hd__and2_1 gate (
    .X(\bus[0] ),
    .B(B),
    .A(A)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
  sky130_fd_sc_hd__dfrtp_1 flop (
    .Q(pair[1]),
    .RESET_B(1'b1),
    .D(\bus[0] ),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__nand2_1 mixed (
    .A(pair[1]),
    .B(high),
    .Y(pair[0])
  );
  assign Y = \bus[0] ;
  assign Q = pair[0];
  assign ZERO = 1'h0;
endmodule
