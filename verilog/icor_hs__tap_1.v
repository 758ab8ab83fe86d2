// icor_hs__tap_1, written by icor.verilog from icor_hs__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module icor_hs__tap_1 ();
endmodule
`endcelldefine
