* A tap in the form of Magic's netlist from signoff extract (values in farads, its substrate tied
* to ground by resistors), written for the tests of kw.kpex. The capacitors sum to 0.6 fF.
.subckt case_tap VDD VSS VPW
Cw0 VDD VPW 4e-17
Cw1 VDD VSS 1.4e-16
Cw2 VDD untied_substrate 1.5e-16
Cw3 VPW VSS 7e-17
Cw4 VPW untied_substrate 6e-17
Cw5 VSS untied_substrate 1.4e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends case_tap
