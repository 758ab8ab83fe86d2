// icor_hs__dvnand2_2, written by icor.verilog from icor_hs__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module icor_hs__dvnand2_2 (A, AB, B, BB, Y, YB);
  input A, AB, B, BB;
  output Y, YB;
  wire legal = (A ^ AB) & (B ^ BB);
  assign Y = legal ? ~(A&B) : 1'bx;
  assign YB = legal ? (A&B) : 1'bx;
  specify
    (A => Y) = (0.1962, 0.0508);
    (A => YB) = (0.2319, 0.0397);
    (AB => Y) = (0.1962, 0.0508);
    (AB => YB) = (0.2319, 0.0397);
    (B => Y) = (0.2230, 0.0526);
    (B => YB) = (0.2342, 0.0405);
    (BB => Y) = (0.2230, 0.0526);
    (BB => YB) = (0.2342, 0.0405);
  endspecify
endmodule
`endcelldefine
