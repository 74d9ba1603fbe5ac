`timescale 1ns/1ps
module specify_real (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.288, 0.205);
  endspecify
endmodule
