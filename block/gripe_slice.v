// gripe_slice: the routed block that proves the row template. A small
// receiver slice built of every row cell drawn so far: the bias cell makes
// VB from the reference current into IREF; an EF buffer shifts the CML input
// pair A/A_N one VBE down to the CHEF stage's input level; the CHEF stage
// amplifies it back to a CML pair, which a second EF buffer shifts down onto
// Y/Y_N. Each connection joins pins of one level (python -m gripe levels). VB joins by abutment within a
// row (every cell and filler carries the VB rail) and by a Metal4 strap
// between rows. Each later cell is added here by the issue that draws it.
module gripe_slice (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB, a1, a1_n, c1, c1_n;

  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VB(VB));
  gripe_chef_1 u_chef (.A(a1), .A_N(a1_n), .Y(c1), .Y_N(c1_n), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(c1), .A_N(c1_n), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
