module small(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 inverter (
    .A(A),
    .Z(Y)
  );
endmodule
