// The CHEF stage's A_N comes from a wire that nothing drives.
module no_driver (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB, a1, a1_n, loose, c1, c1_n;
  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VB(VB));
  gripe_chef_1 u_chef (.A(a1), .A_N(loose), .Y(c1), .Y_N(c1_n), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(c1), .A_N(c1_n), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
