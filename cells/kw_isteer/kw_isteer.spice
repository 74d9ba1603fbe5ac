* kw_isteer: the encoder output stage. (Q1, Q0) = (0, 0), (0, 1), (1, 1) source 0, I, 2I into OUT.
* IREF sinks the reference I from the PMOS diode MP0. Ports in the LEF's order; VPW is the body of
* every NMOS (the block's isolated p-well), apart from VSS.
.subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW
* reference diode and the two unit sources
MP0 IREF IREF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
MS0 S0 IREF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
MS1 S1 IREF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 m=1
* steering switches: a unit reaches OUT while its bit is 1 and the dump (VSS) while it is 0
MO0 OUT Q0N S0 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MD0 VSS Q0B S0 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MO1 OUT Q1N S1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MD1 VSS Q1B S1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* switch drivers: Q to QN (output switch) to QB (dump switch)
MNQ0N Q0N Q0 VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPQ0N Q0N Q0 VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNQ0B Q0B Q0N VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPQ0B Q0B Q0N VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNQ1N Q1N Q1 VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPQ1N Q1N Q1 VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
MNQ1B Q1B Q1N VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
MPQ1B Q1B Q1N VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 m=1
.ends kw_isteer
