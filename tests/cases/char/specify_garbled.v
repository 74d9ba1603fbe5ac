`timescale 1ps/1ps
module specify_garbled (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (288, 205)
  endspecify
endmodule
