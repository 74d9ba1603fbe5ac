* Schematic of the tap case of kw.kpex's tests: no devices.
.subckt case_tap VDD VSS VPW
.ends case_tap
