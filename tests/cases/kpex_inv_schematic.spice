* Schematic of the inverter case of kw.kpex's tests, in the form of cells/CELL/CELL.spice.
.subckt case_inv A Y VDD VSS VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
.ends case_inv
