module reg1(A, Q);
  input A;
  wire A;
  output Q;
  wire Q;
  sky130_fd_sc_hd__buf_16 _1_ (
    .A(A),
    .X(Q)
  );
endmodule
