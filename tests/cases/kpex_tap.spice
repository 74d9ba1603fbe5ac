* A tap in klayout-pex's form: no devices, and kpex's substrate sub! as a port of its own.
* The capacitors sum to 0.6 fF.
.SUBCKT case_tap VDD VPW VSS sub!
Cext_1 VDD VPW 0.04f
Cext_2 VDD VSS 0.13f
Cext_3 VDD sub! 0.16f
Cext_4 VPW VSS 0.04f
Cext_5 VPW sub! 0.05f
Cext_6 VSS sub! 0.18f
.ENDS case_tap
