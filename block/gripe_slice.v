// gripe_slice: the routed block that proves the row template. A small
// receiver slice built of every row cell drawn so far: the bias cell makes
// VB from the reference current into IREF; the EF buffer shifts the CML
// input pair A/A_N one VBE down onto Y/Y_N. VB joins by abutment within a
// row (every cell and filler carries the VB rail) and by a Metal4 strap
// between rows. Each later cell is added here by the issue that draws it.
module gripe_slice (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB;

  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
