// One wrong connection: the first buffer's output (one VBE down) drives the
// second buffer's input, which expects a CML level.
module ef_into_ef (IREF, A, A_N, Y, Y_N);
  input IREF;
  input A;
  input A_N;
  output Y;
  output Y_N;
  wire VB, m, m_n;
  gripe_bias_1 u_bias (.IREF(IREF), .VB(VB));
  gripe_efbuf_1 u_ef1 (.A(A), .A_N(A_N), .Y(m), .Y_N(m_n), .VB(VB));
  gripe_efbuf_1 u_ef2 (.A(m), .A_N(m_n), .Y(Y), .Y_N(Y_N), .VB(VB));
endmodule
