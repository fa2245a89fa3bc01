// gripe_fill_2: written by python3 -m gripe.views.verilog from lib/gripe_tt.lib; do not edit
`timescale 1ns/10fs
`celldefine
module gripe_fill_2 (VB);
  inout VB;
endmodule
`endcelldefine
