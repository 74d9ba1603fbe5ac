// kw_srlatch: set-reset latch, S_N sets and R_N resets (active low), both low gives Q = Q_N = 1. Functional model.
`timescale 1ns/1ps
`celldefine
module kw_srlatch (S_N, R_N, Q, Q_N, VDD, VSS, VPW);
  input S_N, R_N;
  output Q, Q_N;
  inout VDD, VSS, VPW;
  reg IQ;
  always @(S_N or R_N)
    if (!S_N) IQ = 1'b1;
    else if (!R_N) IQ = 1'b0;
  assign Q = IQ;
  assign Q_N = ~IQ | ~R_N;
endmodule
`endcelldefine
