// kw_tap_iso: end cap and tap; no logic. Functional model.
`timescale 1ns/1ps
`celldefine
module kw_tap_iso (VDD, VSS, VPW);
  inout VDD, VSS, VPW;
endmodule
`endcelldefine
