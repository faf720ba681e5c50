module small(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_7 inverter (
    .A(A),
    .Y(Y)
  );
endmodule
