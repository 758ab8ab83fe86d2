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
    (A => Y) = (0.1805, 0.0518);
    (A => YB) = (0.2178, 0.0415);
    (AB => Y) = (0.1805, 0.0518);
    (AB => YB) = (0.2178, 0.0415);
    (B => Y) = (0.2038, 0.0535);
    (B => YB) = (0.2183, 0.0411);
    (BB => Y) = (0.2038, 0.0535);
    (BB => YB) = (0.2183, 0.0411);
  endspecify
endmodule
`endcelldefine
