// A receiver slice of every GRIPE row cell, placed and routed to prove the row template.
module gripe_slice (IREF, A, A_N, Y, Y_N, Q, Q_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  output Q;
  output Q_N;
  wire VB, a1, a1_n, c1, c1_n, q1, q1_n;   // VB joins by abutment in a row, by Metal4 straps between rows

  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VB(VB));
  gripe_chef_1 u_chef (.A(a1), .A_N(a1_n), .Y(c1), .Y_N(c1_n), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(c1), .A_N(c1_n), .Y(Y), .Y_N(Y_N), .VB(VB));

  // DIVIDE BY TWO
  gripe_dlatch_1 u_latch1 (.D(Q_N), .D_N(Q), .CLK(Y), .CLK_N(Y_N), .Q(q1), .Q_N(q1_n), .VB(VB));
  gripe_dlatch_1 u_latch2 (.D(q1), .D_N(q1_n), .CLK(Y_N), .CLK_N(Y), .Q(Q), .Q_N(Q_N), .VB(VB));
endmodule
