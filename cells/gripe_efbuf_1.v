// gripe_efbuf_1: written by python3 -m gripe.views.verilog from lib/gripe_tt.lib; do not edit
`timescale 1ns/10fs
`celldefine
module gripe_efbuf_1 (A, A_N, Y, Y_N, VB);
  input A, A_N, VB;
  output Y, Y_N;
  assign Y = A & ~A_N;
  assign Y_N = A_N & ~A;

  // delays: the middle point of the Liberty tables (slew by load)
  specify
    (A => Y) = (0.00130, 0.00144);
    (A_N => Y) = (0.00130, 0.00144);
    (A => Y_N) = (0.00130, 0.00144);
    (A_N => Y_N) = (0.00130, 0.00144);
  endspecify
endmodule
`endcelldefine
