/* a register whose D is a port: Q <= A */
module reg2(CLK, A, Q);
  input CLK;
  wire CLK;
  input A;
  wire A;
  output Q;
  wire Q;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(CLK),
    .D(A),
    .Q(Q)
  );
endmodule
