// a test model whose assign cannot be read
module garbled (A, Y, VDD, VSS, VPW);
  input A;
  output Y;
  inout VDD, VSS, VPW;
  assign Y = ~(A + ;
endmodule
