module unknown_pin (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB;
  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VB(VB), .Q(Y));
endmodule
