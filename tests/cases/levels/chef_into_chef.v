// The second review's case: a CHEF stage's CML output drives a second CHEF
// stage's input, which expects the level one VBE lower (an EF buffer's output).
module chef_into_chef (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB, a1, a1_n, c1, c1_n, c2, c2_n;
  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VB(VB));
  gripe_chef_1 u_chef1 (.A(a1), .A_N(a1_n), .Y(c1), .Y_N(c1_n), .VB(VB));
  gripe_chef_1 u_chef2 (.A(c1), .A_N(c1_n), .Y(c2), .Y_N(c2_n), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(c2), .A_N(c2_n), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
