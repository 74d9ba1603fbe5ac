// a latch model that declares only one output
module kw_srlatch (S_N, R_N, Q, VDD, VSS, VPW);
  input S_N, R_N;
  output Q;
  inout VDD, VSS, VPW;
  reg IQ;
  always @(S_N or R_N)
    if (!S_N) IQ = 1'b1;
    else if (!R_N) IQ = 1'b0;
  assign Q = IQ;
endmodule
