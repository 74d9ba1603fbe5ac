// kw_inv_1: Y = !A. Functional model.
`timescale 1ns/1ps
`celldefine
module kw_inv_1 (A, Y, VDD, VSS, VPW);
  input A;
  output Y;
  inout VDD, VSS, VPW;
  assign Y = ~A;
endmodule
`endcelldefine
