* kw_inv_1: Y = !A. Schematic, the source of truth for LVS and characterisation.
* Ports in the LEF's order. VPW is the NMOS body (the isolated p-well), apart from VSS.
.subckt kw_inv_1 A Y VDD VSS VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
.ends kw_inv_1
