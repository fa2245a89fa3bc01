// gripe_bias_1: written by python3 -m gripe.views.verilog from lib/gripe_tt.lib; do not edit
`timescale 1ns/10fs
`celldefine
module gripe_bias_1 (IREF, VB);
  input IREF;
  output VB;
endmodule
`endcelldefine
