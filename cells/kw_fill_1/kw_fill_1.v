// kw_fill_1: fill; no logic. Functional model.
`timescale 1ns/1ps
`celldefine
module kw_fill_1 (VDD, VSS);
  inout VDD, VSS;
endmodule
`endcelldefine
