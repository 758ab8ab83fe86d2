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
    (A => Y) = (0.1909, 0.0497);
    (A => YB) = (0.2304, 0.0401);
    (AB => Y) = (0.1909, 0.0497);
    (AB => YB) = (0.2304, 0.0401);
    (B => Y) = (0.2168, 0.0516);
    (B => YB) = (0.2314, 0.0400);
    (BB => Y) = (0.2168, 0.0516);
    (BB => YB) = (0.2314, 0.0400);
  endspecify
endmodule
`endcelldefine
