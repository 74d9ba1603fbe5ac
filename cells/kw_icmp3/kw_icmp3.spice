* kw_icmp3: the decoder front end. Line current IIN (0, I or 2I) to A and B: (1, 1), (0, 1), (0, 0).
* IREF sinks the reference I from the PMOS diode MP0. Ports in the LEF's order; VPW is the body of
* every NMOS (the block's isolated p-well), apart from VSS.
.subckt kw_icmp3 IIN IREF A B VDD VSS VPW
* input diode and its copies
MN1 IIN IIN VSS VPW sg13_hv_nmos w=2u l=1u ng=2 m=1
MN2 NA IIN VSS VPW sg13_hv_nmos w=2u l=1u ng=2 m=1
MN3 NB IIN VSS VPW sg13_hv_nmos w=2u l=1u ng=2 m=1
* reference diode and the thresholds 0.5I (MP1) and 1.5I (MP2), in units of 1u/1u
MP0 IREF IREF VDD VDD sg13_hv_pmos w=2u l=1u ng=2 m=1
MP1 NA IREF VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
MP2 NB IREF VDD VDD sg13_hv_pmos w=3u l=1u ng=3 m=1
* output buffers
MNA1 NAB NA VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPA1 NAB NA VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNA2 A NAB VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPA2 A NAB VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNB1 NBB NB VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPB1 NBB NB VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNB2 B NBB VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPB2 B NBB VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
.ends kw_icmp3
