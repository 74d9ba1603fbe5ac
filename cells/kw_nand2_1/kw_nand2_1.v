// kw_nand2_1: Y = !(A & B). Functional model.
`timescale 1ns/1ps
`celldefine
module kw_nand2_1 (A, B, Y, VDD, VSS, VPW);
  input A, B;
  output Y;
  inout VDD, VSS, VPW;
  assign Y = ~(A & B);
endmodule
`endcelldefine
