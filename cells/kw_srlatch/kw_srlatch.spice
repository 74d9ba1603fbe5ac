* kw_srlatch: set-reset latch of two cross-coupled NAND2 on kw_nand2_1's devices. Q = !(S_N & Q_N),
* Q_N = !(R_N & Q); S_N and R_N active low, both low gives Q = Q_N = 1. Schematic, the source of
* truth for LVS and characterisation. Ports in the LEF's order. VPW is the NMOS body (the isolated
* p-well), apart from VSS.
* One row of Activ each: NMOS Q (S_N) n1 (Q_N) VSS (Q) n2 (R_N) Q_N,
* PMOS VDD (S_N) Q (Q_N) VDD (Q) Q_N (R_N) VDD.
.subckt kw_srlatch S_N R_N Q Q_N VDD VSS VPW
MN0 n1 Q_N VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MN1 Q S_N n1 VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MN2 n2 Q VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MN3 Q_N R_N n2 VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MP0 Q S_N VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
MP1 Q Q_N VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
MP2 Q_N Q VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
MP3 Q_N R_N VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
.ends kw_srlatch
