// a test model: Y = !(A & (B | C))
module nand3ish (A, B, C, Y, VDD, VSS, VPW);
  input A, B, C;
  output Y;
  inout VDD, VSS, VPW;
  assign Y = ~(A & (B | C));
endmodule
