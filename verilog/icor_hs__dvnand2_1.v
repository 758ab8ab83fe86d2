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
    (A => Y) = (0.1308, 0.0378);
    (A => YB) = (0.1607, 0.0316);
    (AB => Y) = (0.1308, 0.0378);
    (AB => YB) = (0.1607, 0.0316);
    (B => Y) = (0.1578, 0.0392);
    (B => YB) = (0.1616, 0.0315);
    (BB => Y) = (0.1578, 0.0392);
    (BB => YB) = (0.1616, 0.0315);
  endspecify
endmodule
`endcelldefine
