// icor_hs__dvnand2_1, written by icor.verilog from icor_hs__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module icor_hs__dvnand2_1 (A, AB, B, BB, Y, YB);
  input A, AB, B, BB;
  output Y, YB;
  wire legal = (A ^ AB) & (B ^ BB);
  assign Y = legal ? ~(A&B) : 1'bx;
  assign YB = legal ? (A&B) : 1'bx;
  specify
    (A => Y) = (0.1974, 0.0552);
    (A => YB) = (0.2346, 0.0409);
    (AB => Y) = (0.1974, 0.0552);
    (AB => YB) = (0.2346, 0.0409);
    (B => Y) = (0.2163, 0.0556);
    (B => YB) = (0.2350, 0.0415);
    (BB => Y) = (0.2163, 0.0556);
    (BB => YB) = (0.2350, 0.0415);
  endspecify
endmodule
`endcelldefine
