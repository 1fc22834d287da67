/* a register Q <= NOR(A, B) with a kept inverter inside a generate block */
module reg1(CLK, A, B, Q);
  input CLK;
  wire CLK;
  input A;
  wire A;
  input B;
  wire B;
  output Q;
  wire Q;
  wire _0_;
  wire n_1_;
  sky130_fd_sc_hd__nor2_1 _1_ (
    .A(A),
    .B(n_1_),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 \g_b[0].u_i  (
    .A(B),
    .Y(n_1_)
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(CLK),
    .D(_0_),
    .Q(Q)
  );
endmodule
