// Two buffers drive one output pair.
module two_drivers (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB;
  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
