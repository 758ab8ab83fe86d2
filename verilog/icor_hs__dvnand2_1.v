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
    (A => Y) = (0.1261, 0.0397);
    (A => YB) = (0.1539, 0.0331);
    (AB => Y) = (0.1261, 0.0397);
    (AB => YB) = (0.1539, 0.0331);
    (B => Y) = (0.1498, 0.0409);
    (B => YB) = (0.1543, 0.0325);
    (BB => Y) = (0.1498, 0.0409);
    (BB => YB) = (0.1543, 0.0325);
  endspecify
endmodule
`endcelldefine
