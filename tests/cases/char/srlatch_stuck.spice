* kw_srlatch with S_N cut from the first NAND: both its gates sit on VDD, so a low pulse on S_N
* can never set the latch.
.subckt kw_srlatch S_N R_N Q Q_N VDD VSS VPW
XMN0 n1 Q_N VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
XMN1 Q VDD n1 VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
XMN2 n2 Q VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
XMN3 Q_N R_N n2 VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
XMP0 Q VDD VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
XMP1 Q Q_N VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
XMP2 Q_N Q VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
XMP3 Q_N R_N VDD VDD sg13_hv_pmos w=1.02u l=0.5u ng=1 m=1
.ends kw_srlatch
